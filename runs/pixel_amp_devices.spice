* pixel_amp amplifier transistors alone at their bias currents, tt 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
VDD vdd 0 1.2

* each device copies the gate voltage of a diode twin that carries the bias current
XMIN1 d1 g1 vdd vdd sg13_lv_pmos w=3u l=0.5u
VD1 d1 0 0.9
XR1 g1 g1 vdd vdd sg13_lv_pmos w=3u l=0.5u
I1 g1 0 6u

XMLD1 d2 g2 0 0 sg13_lv_nmos w=1.2u l=3u
VD2 d2 0 0.4
XR2 g2 g2 0 0 sg13_lv_nmos w=1.2u l=3u
I2 vdd g2 6u

XMIN2 d3 g3 0 0 sg13_lv_nmos w=0.3u l=1u
VD3 d3 0 0.3
XR3 g3 g3 0 0 sg13_lv_nmos w=0.3u l=1u
I3 vdd g3 4u

XMLD2 d4 g4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
VD4 d4 0 0.6
XR4 g4 g4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
I4 g4 0 4u

.control
set num_threads=1
op
show n.xmin1.nsg13_lv_pmos n.xmld1.nsg13_lv_nmos n.xmin2.nsg13_lv_nmos n.xmld2.nsg13_lv_pmos : ids vgs vds vdss gm gds cgg igs igd
.endc
.end

* pixel_amp bench frame: bias lines and supplies shared by the benches
* the replicas and the cascode diodes take their sizes, and the references their
* currents, from the sizes file; the reference currents are the only ideal elements

.subckt pixel_bias VDD VSS VRST VRST2 VCASP VCASN
XREP1 VRST VRST VDD VDD sg13_lv_pmos w={w_min1} l={l_min1} ng=1 m={m_min1}
IREF1 VRST VSS {i_stage1}
XCASP VCASP VCASP VDD VDD sg13_lv_pmos w={w_casp} l={l_casp} ng=1 m={m_casp}
IREF2 VCASP VSS {i_stage1}
XREP2 VRST2 VRST2 VSS VSS sg13_lv_nmos w={w_min2} l={l_min2} ng=1 m={m_min2}
IREF3 VDD VRST2 {i_stage2}
XCASN VCASN VCASN VSS VSS sg13_lv_nmos w={w_casn} l={l_casn} ng=1 m={m_casn}
IREF4 VDD VCASN {i_stage2}
.ends

* the timer bias of the delayed hold, a diode like the timer sinks
.subckt timer_bias VDD VSS VTIM
XTIM VTIM VTIM VSS VSS sg13_lv_nmos w={w_tim} l={l_tim} ng=1 m={m_tim}
IREF5 VDD VTIM {i_timer}
.ends

* the cell has its own supply source, so its current is read alone; VSTEP lies under
* both supplies and the high level of the active-low clocks, for the supply bench
VSTEP vdd_step 0 pwl(0 0 1 0)
VCELL vdd_cell vdd_step {vdd}
VBIAS vdd_bias vdd_step {vdd}
XBIAS vdd_bias 0 vrst vrst2 vcasp vcasn pixel_bias

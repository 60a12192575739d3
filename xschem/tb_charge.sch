v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge testbench
One frame of three cells. XDUT has no injection, and XDUT_50 and XDUT_100 lose 50 and 100 electrons from IN 20 us after
PHI_C2 falls. OUT2 of each against XDUT gives the charge gain per electron.
Netlist it with make testbenches and run ngspice in build/testbenches, whose .spiceinit sets one thread and loads the PSP model.} -1100 -800 0 0 0.4 0.4 {}
N -450 200 -450 170 {}
C {pixel_bias.sym} -450 300 0 0 {name=XBIAS}
C {lab_pin.sym} -450 170 0 0 {name=l20 sig_type=std_logic lab=vdd_bias}
C {gnd.sym} -450 440 0 0 {name=l21 lab=0}
C {lab_pin.sym} -330 240 0 1 {name=l22 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -330 280 0 1 {name=l23 sig_type=std_logic lab=vrst2}
C {lab_pin.sym} -330 320 0 1 {name=l24 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -330 360 0 1 {name=l25 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -330 400 0 1 {name=l19 sig_type=std_logic lab=vtim}
C {vsource.sym} -1100 100 0 0 {name=VCELL value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -1100 70 0 0 {name=l26 sig_type=std_logic lab=vdd_cell}
C {lab_pin.sym} -1100 130 0 0 {name=l27 sig_type=std_logic lab=vdd_step}
C {vsource.sym} -900 100 0 0 {name=VBIAS value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -900 70 0 0 {name=l28 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} -900 130 0 0 {name=l29 sig_type=std_logic lab=vdd_step}
C {lab_pin.sym} -1100 270 0 0 {name=l30 sig_type=std_logic lab=vdd_step}
C {gnd.sym} -1100 330 0 0 {name=l31 lab=0}
C {vsource.sym} -1100 -500 0 0 {name=VPHIRST value="pwl(0 0 \{t_reset\} 0 \{t_reset+t_edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1100 -530 0 0 {name=l32 sig_type=std_logic lab=phi_rst_n}
C {lab_pin.sym} -1100 -470 0 0 {name=l33 sig_type=std_logic lab=vdd_step}
C {vsource.sym} -1100 -350 0 0 {name=VPHIC1 value="pwl(0 \{vdd\} \{t_c1\} \{vdd\} \{t_c1+t_edge\} 0 \{t_c1+t_pulse\} 0 \{t_c1+t_pulse+t_edge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1100 -380 0 0 {name=l34 sig_type=std_logic lab=phi_c1_n}
C {lab_pin.sym} -1100 -320 0 0 {name=l35 sig_type=std_logic lab=vdd_step}
C {vsource.sym} -1100 -200 0 0 {name=VPHIC2 value="pwl(0 0 \{t_c2\} 0 \{t_c2+t_edge\} \{vdd\} \{t_c2+t_pulse\} \{vdd\} \{t_c2+t_pulse+t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} -1100 -230 0 0 {name=l36 sig_type=std_logic lab=phi_c2}
C {gnd.sym} -1100 -170 0 0 {name=l37 lab=0}
C {vsource.sym} -1100 300 0 0 {name=VSTEP value="pwl(0 0 1 0)" savecurrent=false}
N -140 -120 -300 -120 {}
N 140 -120 300 -120 {}
N 0 -180 0 -220 {}
C {pixel_amp.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -300 -120 0 0 {name=l1 sig_type=std_logic lab=in}
C {capa.sym} -300 -90 0 0 {name=CIN value=36f m=1}
C {gnd.sym} -300 -60 0 0 {name=l2 lab=0}
C {lab_pin.sym} -140 -80 0 0 {name=l3 sig_type=std_logic lab=phi_rst_n}
C {lab_pin.sym} -140 -60 0 0 {name=l4 sig_type=std_logic lab=phi_c1_n}
C {lab_pin.sym} -140 -40 0 0 {name=l5 sig_type=std_logic lab=phi_c2}
C {lab_pin.sym} -140 0 0 0 {name=l6 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -140 20 0 0 {name=l7 sig_type=std_logic lab=vrst2}
C {lab_pin.sym} -140 60 0 0 {name=l8 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -140 80 0 0 {name=l9 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -140 120 0 0 {name=l18 sig_type=std_logic lab=vtim}
C {lab_pin.sym} 300 -120 0 1 {name=l10 sig_type=std_logic lab=out2}
C {capa.sym} 300 -90 0 0 {name=CCOL value=2p m=1}
C {gnd.sym} 300 -60 0 0 {name=l11 lab=0}
C {lab_pin.sym} 140 -40 0 1 {name=l12 sig_type=std_logic lab=out1}
C {lab_pin.sym} 140 40 0 1 {name=l13 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 140 60 0 1 {name=l14 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 140 80 0 1 {name=l15 sig_type=std_logic lab=in2}
C {lab_pin.sym} 0 -220 0 0 {name=l16 sig_type=std_logic lab=vdd_cell}
C {gnd.sym} 0 180 0 0 {name=l17 lab=0}
N -140 480 -300 480 {}
N 140 480 300 480 {}
N 0 420 0 380 {}
C {pixel_amp.sym} 0 600 0 0 {name=XDUT_50}
C {lab_pin.sym} -300 480 0 0 {name=l101 sig_type=std_logic lab=in_50}
C {capa.sym} -300 510 0 0 {name=CIN_50 value=36f m=1}
C {gnd.sym} -300 540 0 0 {name=l102 lab=0}
C {lab_pin.sym} -140 520 0 0 {name=l103 sig_type=std_logic lab=phi_rst_n}
C {lab_pin.sym} -140 540 0 0 {name=l104 sig_type=std_logic lab=phi_c1_n}
C {lab_pin.sym} -140 560 0 0 {name=l105 sig_type=std_logic lab=phi_c2}
C {lab_pin.sym} -140 600 0 0 {name=l106 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -140 620 0 0 {name=l107 sig_type=std_logic lab=vrst2}
C {lab_pin.sym} -140 660 0 0 {name=l108 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -140 680 0 0 {name=l109 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -140 720 0 0 {name=l118 sig_type=std_logic lab=vtim}
C {lab_pin.sym} 300 480 0 1 {name=l110 sig_type=std_logic lab=out2_50}
C {capa.sym} 300 510 0 0 {name=CCOL_50 value=2p m=1}
C {gnd.sym} 300 540 0 0 {name=l111 lab=0}
C {lab_pin.sym} 140 560 0 1 {name=l112 sig_type=std_logic lab=out1_50}
C {lab_pin.sym} 140 640 0 1 {name=l113 sig_type=std_logic lab=vb1_50}
C {lab_pin.sym} 140 660 0 1 {name=l114 sig_type=std_logic lab=vb2_50}
C {lab_pin.sym} 140 680 0 1 {name=l115 sig_type=std_logic lab=in2_50}
C {lab_pin.sym} 0 380 0 0 {name=l116 sig_type=std_logic lab=vdd_cell}
C {gnd.sym} 0 780 0 0 {name=l117 lab=0}
N -140 1080 -300 1080 {}
N 140 1080 300 1080 {}
N 0 1020 0 980 {}
C {pixel_amp.sym} 0 1200 0 0 {name=XDUT_100}
C {lab_pin.sym} -300 1080 0 0 {name=l201 sig_type=std_logic lab=in_100}
C {capa.sym} -300 1110 0 0 {name=CIN_100 value=36f m=1}
C {gnd.sym} -300 1140 0 0 {name=l202 lab=0}
C {lab_pin.sym} -140 1120 0 0 {name=l203 sig_type=std_logic lab=phi_rst_n}
C {lab_pin.sym} -140 1140 0 0 {name=l204 sig_type=std_logic lab=phi_c1_n}
C {lab_pin.sym} -140 1160 0 0 {name=l205 sig_type=std_logic lab=phi_c2}
C {lab_pin.sym} -140 1200 0 0 {name=l206 sig_type=std_logic lab=vrst}
C {lab_pin.sym} -140 1220 0 0 {name=l207 sig_type=std_logic lab=vrst2}
C {lab_pin.sym} -140 1260 0 0 {name=l208 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -140 1280 0 0 {name=l209 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -140 1320 0 0 {name=l218 sig_type=std_logic lab=vtim}
C {lab_pin.sym} 300 1080 0 1 {name=l210 sig_type=std_logic lab=out2_100}
C {capa.sym} 300 1110 0 0 {name=CCOL_100 value=2p m=1}
C {gnd.sym} 300 1140 0 0 {name=l211 lab=0}
C {lab_pin.sym} 140 1160 0 1 {name=l212 sig_type=std_logic lab=out1_100}
C {lab_pin.sym} 140 1240 0 1 {name=l213 sig_type=std_logic lab=vb1_100}
C {lab_pin.sym} 140 1260 0 1 {name=l214 sig_type=std_logic lab=vb2_100}
C {lab_pin.sym} 140 1280 0 1 {name=l215 sig_type=std_logic lab=in2_100}
C {lab_pin.sym} 0 980 0 0 {name=l216 sig_type=std_logic lab=vdd_cell}
C {gnd.sym} 0 1380 0 0 {name=l217 lab=0}
C {vsource.sym} 600 -500 0 0 {name=VKTC_vb1 value="trrandom(2 1 0 \{ktc_vb1_rms\} 0)" savecurrent=false}
C {lab_pin.sym} 600 -530 0 0 {name=l40 sig_type=std_logic lab=ktc_vb1}
C {gnd.sym} 600 -470 0 0 {name=l41 lab=0}
C {vsource.sym} 600 -350 0 0 {name=VKTCW_vb1 value="pwl(0 0 \{t_ktc_vb1\} 0 \{t_ktc_vb1+1n\} 1 \{t_ktc_vb1+ktc_width\} 1 \{t_ktc_vb1+ktc_width+1n\} 0)" savecurrent=false}
C {lab_pin.sym} 600 -380 0 0 {name=l42 sig_type=std_logic lab=ktc_window_vb1}
C {gnd.sym} 600 -320 0 0 {name=l43 lab=0}
C {bsource.sym} 600 -200 0 0 {name=BKTC_vb1 VAR=i FUNC="\{c_str/ktc_width\} * v(ktc_vb1) * v(ktc_window_vb1)" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l44 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 -170 0 0 {name=l45 sig_type=std_logic lab=vb1}
C {vsource.sym} 1300 -500 0 0 {name=VKTC_vb2 value="trrandom(2 1 0 \{ktc_vb2_rms\} 0)" savecurrent=false}
C {lab_pin.sym} 1300 -530 0 0 {name=l46 sig_type=std_logic lab=ktc_vb2}
C {gnd.sym} 1300 -470 0 0 {name=l47 lab=0}
C {vsource.sym} 1300 -350 0 0 {name=VKTCW_vb2 value="pwl(0 0 \{t_ktc_vb2\} 0 \{t_ktc_vb2+1n\} 1 \{t_ktc_vb2+ktc_width\} 1 \{t_ktc_vb2+ktc_width+1n\} 0)" savecurrent=false}
C {lab_pin.sym} 1300 -380 0 0 {name=l48 sig_type=std_logic lab=ktc_window_vb2}
C {gnd.sym} 1300 -320 0 0 {name=l49 lab=0}
C {bsource.sym} 1300 -200 0 0 {name=BKTC_vb2 VAR=i FUNC="\{c_str/ktc_width\} * v(ktc_vb2) * v(ktc_window_vb2)" m=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l50 sig_type=std_logic lab=0}
C {lab_pin.sym} 1300 -170 0 0 {name=l51 sig_type=std_logic lab=vb2}
C {isource.sym} -380 510 0 0 {name=IINJ_50 value="pulse(0 \{50*electron/inject_width\} \{t_inject\} 1n 1n \{inject_width-1n\} 1)"}
C {lab_pin.sym} -380 480 0 0 {name=l130 sig_type=std_logic lab=in_50}
C {gnd.sym} -380 540 0 0 {name=l131 lab=0}
C {bsource.sym} 450 560 0 0 {name=BKTC_vb1_50 VAR=i FUNC="\{c_str/ktc_width\} * v(ktc_vb1) * v(ktc_window_vb1)" m=1}
C {lab_pin.sym} 450 530 0 0 {name=l132 sig_type=std_logic lab=0}
C {lab_pin.sym} 450 590 0 0 {name=l133 sig_type=std_logic lab=vb1_50}
C {bsource.sym} 450 680 0 0 {name=BKTC_vb2_50 VAR=i FUNC="\{c_str/ktc_width\} * v(ktc_vb2) * v(ktc_window_vb2)" m=1}
C {lab_pin.sym} 450 650 0 0 {name=l134 sig_type=std_logic lab=0}
C {lab_pin.sym} 450 710 0 0 {name=l135 sig_type=std_logic lab=vb2_50}
C {isource.sym} -380 1110 0 0 {name=IINJ_100 value="pulse(0 \{100*electron/inject_width\} \{t_inject\} 1n 1n \{inject_width-1n\} 1)"}
C {lab_pin.sym} -380 1080 0 0 {name=l230 sig_type=std_logic lab=in_100}
C {gnd.sym} -380 1140 0 0 {name=l231 lab=0}
C {bsource.sym} 450 1160 0 0 {name=BKTC_vb1_100 VAR=i FUNC="\{c_str/ktc_width\} * v(ktc_vb1) * v(ktc_window_vb1)" m=1}
C {lab_pin.sym} 450 1130 0 0 {name=l232 sig_type=std_logic lab=0}
C {lab_pin.sym} 450 1190 0 0 {name=l233 sig_type=std_logic lab=vb1_100}
C {bsource.sym} 450 1280 0 0 {name=BKTC_vb2_100 VAR=i FUNC="\{c_str/ktc_width\} * v(ktc_vb2) * v(ktc_window_vb2)" m=1}
C {lab_pin.sym} 450 1250 0 0 {name=l234 sig_type=std_logic lab=0}
C {lab_pin.sym} 450 1310 0 0 {name=l235 sig_type=std_logic lab=vb2_100}
C {code_shown.sym} -500 1500 0 0 {name=INJECTION only_toplevel=false value="
* electrons leave IN as a 10 ns pulse 20 us after the last bias clock, read 1 us after it
.param electron=1.602176634e-19 t_inject=\{t_c2_fall+20u\} inject_width=10n
.csparam t_inject=\{t_inject\} inject_width=\{inject_width\}
"}
C {code_shown.sym} -1100 1500 0 0 {name=MODELS only_toplevel=false value="tcleval(.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
)"}
C {code_shown.sym} -1100 1650 0 0 {name=SETUP only_toplevel=false value="
.option seed=1 reltol=1e-4 gmin=1e-15
.temp 27
.param vdd=1.2
* clock sequence
.param t_reset=1u t_c1=1.5u t_pulse=0.5u t_gap=4u t_frame=100u t_edge=10n
.param t_c1_release=\{t_c1+t_pulse\} t_c2=\{t_c1_release+t_gap\} t_c2_fall=\{t_c2+t_pulse\} t_end=\{t_c2_fall+t_frame\}
* kT/C draws on VB1 and VB2
.param t_ktc_vb1=\{t_c2-200n\} t_ktc_vb2=\{t_c2_fall+4.5u\} ktc_width=20n c_str=350f
* .noise totals of VB1 and VB2 that the noise bench printed at tt, 27 C and 1.2 V on the schematic
.param vb1_noise=20.583u vb2_noise=179.22u
* the parts of the hold, the shut-off diode and the bias switch of each node, which the draws are sized from
.param ktc_vb1_rms=0.33604u ktc_vb2_rms=0.18090u
.csparam t_c1_release=\{t_c1_release\} t_c2=\{t_c2\} t_c2_fall=\{t_c2_fall\} t_end=\{t_end\}
.csparam t_ktc_vb1=\{t_ktc_vb1\} t_ktc_vb2=\{t_ktc_vb2\} ktc_width=\{ktc_width\}
.csparam vb1_noise=\{vb1_noise\} vb2_noise=\{vb2_noise\}
.csparam ktc_vb1_rms=\{ktc_vb1_rms\} ktc_vb2_rms=\{ktc_vb2_rms\}
"}
C {code_shown.sym} 600 1500 0 0 {name=CONTROL only_toplevel=false value="
.control
tran 20n $&t_end
let last = length(time) - 1
let read = t_inject + inject_width + 1u

* OUT2 per electron for each count beyond the count before it, against the cell without
* injection, 1 us after the pulse and at the frame end, and the smallest of the four
let change_50 = v(out2_50) - v(out2)
let change_100 = v(out2_100) - v(out2)
meas tran read_50 find change_50 at=$&read
meas tran read_100 find change_100 at=$&read
let gain_50e_1us = -read_50 / 50 * 1e3
let gain_100e_1us = -(read_100 - read_50) / 50 * 1e3
let gain_50e_end = -change_50[last] / 50 * 1e3
let gain_100e_end = -(change_100[last] - change_50[last]) / 50 * 1e3
let gain_mv_per_e = gain_100e_1us
if gain_100e_end lt gain_mv_per_e
  let gain_mv_per_e = gain_100e_end
end
if gain_50e_1us lt gain_mv_per_e
  let gain_mv_per_e = gain_50e_1us
end
if gain_50e_end lt gain_mv_per_e
  let gain_mv_per_e = gain_50e_end
end

* OUT1 per electron of the 100 e cell, and the time OUT2's change takes to fall to 1/e
let out1_change = v(out1_100) - v(out1)
meas tran read_out1 find out1_change at=$&read
let out1_uv_per_e = read_out1 / 100 * 1e6
let level = abs(read_100) / exp(1)
let decayed = (abs(change_100) le level) and (time gt read)
let first = vecmin(vector(length(time)) + (1 - decayed) * length(time))
let hold = time[last] - read
if first lt length(time)
  let hold = time[first] - read
end
let hold_us = hold * 1e6

* kT/C draws as delivered, and the step each put on its node beyond the node's own slope
* meas keeps seven digits, so each node is read about its level before the draw
let at_vb1 = t_ktc_vb1 + ktc_width / 2
let before_vb1 = t_ktc_vb1 - 10n
let earlier_vb1 = before_vb1 - 200n
let after_vb1 = t_ktc_vb1 + ktc_width + 30n
meas tran drawn_vb1 find v(ktc_vb1) at=$&at_vb1
meas tran level_vb1 find v(vb1) at=$&before_vb1
let about_vb1 = v(vb1) - level_vb1
meas tran vb1_earlier find about_vb1 at=$&earlier_vb1
meas tran vb1_before find about_vb1 at=$&before_vb1
meas tran vb1_after find about_vb1 at=$&after_vb1
let ktc_vb1_uv = drawn_vb1 * 1e6
let ktc_vb1_step_uv = 1e6 * (vb1_after - vb1_before - (vb1_before - vb1_earlier) / (before_vb1 - earlier_vb1) * (after_vb1 - before_vb1))
let vb1_noise_uv = vb1_noise * 1e6
let ktc_vb1_rms_uv = ktc_vb1_rms * 1e6
let at_vb2 = t_ktc_vb2 + ktc_width / 2
let before_vb2 = t_ktc_vb2 - 10n
let earlier_vb2 = before_vb2 - 200n
let after_vb2 = t_ktc_vb2 + ktc_width + 30n
meas tran drawn_vb2 find v(ktc_vb2) at=$&at_vb2
meas tran level_vb2 find v(vb2) at=$&before_vb2
let about_vb2 = v(vb2) - level_vb2
meas tran vb2_earlier find about_vb2 at=$&earlier_vb2
meas tran vb2_before find about_vb2 at=$&before_vb2
meas tran vb2_after find about_vb2 at=$&after_vb2
let ktc_vb2_uv = drawn_vb2 * 1e6
let ktc_vb2_step_uv = 1e6 * (vb2_after - vb2_before - (vb2_before - vb2_earlier) / (before_vb2 - earlier_vb2) * (after_vb2 - before_vb2))
let vb2_noise_uv = vb2_noise * 1e6
let ktc_vb2_rms_uv = ktc_vb2_rms * 1e6

echo \\"gain_mv_per_e = $&gain_mv_per_e\\"
echo \\"gain_50e_1us_mv_per_e = $&gain_50e_1us\\"
echo \\"gain_100e_1us_mv_per_e = $&gain_100e_1us\\"
echo \\"gain_50e_end_mv_per_e = $&gain_50e_end\\"
echo \\"gain_100e_end_mv_per_e = $&gain_100e_end\\"
echo \\"out1_uv_per_e = $&out1_uv_per_e\\"
echo \\"hold_us = $&hold_us\\"
echo \\"ktc_vb1_uv = $&ktc_vb1_uv\\"
echo \\"ktc_vb1_step_uv = $&ktc_vb1_step_uv\\"
echo \\"vb1_noise_uv = $&vb1_noise_uv\\"
echo \\"ktc_vb1_rms_uv = $&ktc_vb1_rms_uv\\"
echo \\"ktc_vb2_uv = $&ktc_vb2_uv\\"
echo \\"ktc_vb2_step_uv = $&ktc_vb2_step_uv\\"
echo \\"vb2_noise_uv = $&vb2_noise_uv\\"
echo \\"ktc_vb2_rms_uv = $&ktc_vb2_rms_uv\\"
.endc
"}

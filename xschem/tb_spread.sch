v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spread testbench
The ac testbench for one mismatch sample, with the mismatch sections of the kit's tt models. ngspice draws the mismatch of every
kit device as it reads the deck, from .option seed in SETUP, and signoff gives the samples of a row the seeds 1 to N.
XBIAS comes before XDUT as in the bench decks, so the ac bench on the schematic netlist draws the same sample for the same seed.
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
N 500 300 580 300 {}
N 500 300 500 320 {}
N 580 300 580 320 {}
N 580 380 580 400 {}
N 580 400 580 420 {}
N 580 480 580 500 {}
N 580 500 500 500 {}
N 500 380 500 500 {}
N 500 500 500 520 {}
N 500 580 500 600 {}
C {lab_pin.sym} 500 300 0 0 {name=l60 sig_type=std_logic lab=in}
C {res.sym} 500 350 0 0 {name=RHOLD_in value=1e30 m=1}
C {res.sym} 580 350 0 0 {name=RDC_in value=1e30 m=1}
C {lab_pin.sym} 580 400 0 1 {name=l61 sig_type=std_logic lab=hold_l_in}
C {ind.sym} 580 450 0 0 {name=LDC_in value=1e13 m=1}
C {lab_pin.sym} 500 500 0 0 {name=l62 sig_type=std_logic lab=hold_v_in}
C {vsource.sym} 500 550 0 0 {name=VHOLD_in value="0 ac 1 pulse(0 0 0 1n 1n 1 2)" savecurrent=false}
C {gnd.sym} 500 600 0 0 {name=l63 lab=0}
N 750 300 830 300 {}
N 750 300 750 320 {}
N 830 300 830 320 {}
N 830 380 830 400 {}
N 830 400 830 420 {}
N 830 480 830 500 {}
N 830 500 750 500 {}
N 750 380 750 500 {}
N 750 500 750 520 {}
C {lab_pin.sym} 750 300 0 0 {name=l65 sig_type=std_logic lab=vb1}
C {res.sym} 750 350 0 0 {name=RHOLD_vb1 value=1e30 m=1}
C {res.sym} 830 350 0 0 {name=RDC_vb1 value=1e30 m=1}
C {lab_pin.sym} 830 400 0 1 {name=l66 sig_type=std_logic lab=hold_l_vb1}
C {ind.sym} 830 450 0 0 {name=LDC_vb1 value=1e13 m=1}
C {lab_pin.sym} 750 500 0 0 {name=l67 sig_type=std_logic lab=hold_v_vb1}
C {vsource.sym} 750 550 0 0 {name=VHOLD_vb1 value=0 savecurrent=false}
C {gnd.sym} 750 580 0 0 {name=l68 lab=0}
N 1000 300 1080 300 {}
N 1000 300 1000 320 {}
N 1080 300 1080 320 {}
N 1080 380 1080 400 {}
N 1080 400 1080 420 {}
N 1080 480 1080 500 {}
N 1080 500 1000 500 {}
N 1000 380 1000 500 {}
N 1000 500 1000 520 {}
C {lab_pin.sym} 1000 300 0 0 {name=l69 sig_type=std_logic lab=vb2}
C {res.sym} 1000 350 0 0 {name=RHOLD_vb2 value=1e30 m=1}
C {res.sym} 1080 350 0 0 {name=RDC_vb2 value=1e30 m=1}
C {lab_pin.sym} 1080 400 0 1 {name=l70 sig_type=std_logic lab=hold_l_vb2}
C {ind.sym} 1080 450 0 0 {name=LDC_vb2 value=1e13 m=1}
C {lab_pin.sym} 1000 500 0 0 {name=l71 sig_type=std_logic lab=hold_v_vb2}
C {vsource.sym} 1000 550 0 0 {name=VHOLD_vb2 value=0 savecurrent=false}
C {gnd.sym} 1000 580 0 0 {name=l72 lab=0}
N 1250 300 1330 300 {}
N 1250 300 1250 320 {}
N 1330 300 1330 320 {}
N 1330 380 1330 400 {}
N 1330 400 1330 420 {}
N 1330 480 1330 500 {}
N 1330 500 1250 500 {}
N 1250 380 1250 500 {}
N 1250 500 1250 520 {}
C {lab_pin.sym} 1250 300 0 0 {name=l73 sig_type=std_logic lab=in2}
C {res.sym} 1250 350 0 0 {name=RHOLD_in2 value=1e30 m=1}
C {res.sym} 1330 350 0 0 {name=RDC_in2 value=1e30 m=1}
C {lab_pin.sym} 1330 400 0 1 {name=l74 sig_type=std_logic lab=hold_l_in2}
C {ind.sym} 1330 450 0 0 {name=LDC_in2 value=1e13 m=1}
C {lab_pin.sym} 1250 500 0 0 {name=l75 sig_type=std_logic lab=hold_v_in2}
C {vsource.sym} 1250 550 0 0 {name=VHOLD_in2 value=0 savecurrent=false}
C {gnd.sym} 1250 580 0 0 {name=l76 lab=0}
C {code_shown.sym} -1100 700 0 0 {name=MODELS only_toplevel=false value="tcleval(.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt_mismatch
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ_mismatch
)"}
C {code_shown.sym} -1100 850 0 0 {name=SETUP only_toplevel=false value="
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
C {code_shown.sym} 0 800 0 0 {name=CONTROL only_toplevel=false value="
.control
* the frame runs at reltol 1e-5, as the ac bench's does
option reltol=1e-5
tran 20n $&t_end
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
* clocks stay at their frame-end levels, and each hold closes on its node's level
let last = length(time) - 1
let frame_in = v(in)[last]
let frame_vb1 = v(vb1)[last]
let frame_vb2 = v(vb2)[last]
let frame_in2 = v(in2)[last]
let frame_out1 = v(out1)[last]
let frame_out2 = v(out2)[last]
let clock_phi_rst_n = v(phi_rst_n)[last]
let clock_phi_c1_n = v(phi_c1_n)[last]
let clock_phi_c2 = v(phi_c2)[last]
alter @vphirst[pwl] [ 0 $&clock_phi_rst_n 1 $&clock_phi_rst_n ]
alter @vphic1[pwl] [ 0 $&clock_phi_c1_n 1 $&clock_phi_c1_n ]
alter @vphic2[pwl] [ 0 $&clock_phi_c2 1 $&clock_phi_c2 ]
alter vhold_in dc = frame_in
alter vhold_vb1 dc = frame_vb1
alter vhold_vb2 dc = frame_vb2
alter vhold_in2 dc = frame_in2
alter rhold_in resistance = 1
alter rdc_vb1 resistance = 1e6
alter rdc_vb2 resistance = 1e6
alter rdc_in2 resistance = 1e6

* the operating point must lie within 10 mV of the frame end for the gains to count;
* the points after the frame and the step run take reltol 1e-3 and 1000 iterations, as
* the ac bench's do
option itl1=1000 reltol=1e-3
op
let op_agreement_mv = 1e3 * abs(v(out1) - tran1.frame_out1)
if abs(v(out2) - tran1.frame_out2) gt abs(v(out1) - tran1.frame_out1)
  let op_agreement_mv = 1e3 * abs(v(out2) - tran1.frame_out2)
end

* gains at 3 kHz with the diode loops in place, and the corner below
ac dec 20 1e-3 1e8
let gain = mag(v(out2) / v(in))
let gain1 = mag(v(out1) / v(in))
let gain2 = mag(v(out2) / v(in2))
meas ac loop_gain find gain at=3k
meas ac loop_gain1 find gain1 at=3k
meas ac loop_gain2 find gain2 at=3k
let level = loop_gain / sqrt(2)
meas ac loop_lower when gain=$&level rise=last to=3k

* the same with VB1 and VB2 held at every frequency, so the diode loops are open
alter rhold_vb1 resistance = 1
alter rhold_vb2 resistance = 1
op
let held_agreement_mv = 1e3 * abs(v(out1) - tran1.frame_out1)
if abs(v(out2) - tran1.frame_out2) gt abs(v(out1) - tran1.frame_out1)
  let held_agreement_mv = 1e3 * abs(v(out2) - tran1.frame_out2)
end
ac dec 20 1e-3 1e8
let gain = mag(v(out2) / v(in))
let gain1 = mag(v(out1) / v(in))
let gain2 = mag(v(out2) / v(in2))
meas ac held_gain find gain at=3k
meas ac held_gain1 find gain1 at=3k
meas ac held_gain2 find gain2 at=3k
let level = held_gain / sqrt(2)
meas ac held_upper when gain=$&level fall=1 from=3k
meas ac held_lower when gain=$&level rise=last to=3k

* a 10 uV step on IN at 60 us, less OUT2's change over the 50 us before it, with the
* draws' windows shut, as VB1 and VB2 start from the frame end
setplot tran1
let step_low = frame_in
let step_high = frame_in + 1e-5
alter @vktcw_vb1[pwl] [ 0 0 1 0 ]
alter @vktcw_vb2[pwl] [ 0 0 1 0 ]
alter @vhold_in[pulse] [ $&step_low $&step_high 60u 10n 10n 1 2 ]
* up to 1000 iterations at each time point and pivrel 1e-2, as the ac bench's step run takes
option itl4=1000 pivrel=1e-2
tran 20n 110u
meas tran out2_start find v(out2) at=10u
meas tran out2_before find v(out2) at=60u
meas tran out2_after find v(out2) at=110u
let drift = out2_before - out2_start
let change = out2_after - out2_before
let step_gain = (change - drift) / 1e-5
let step_drift_mv = drift * 1e3
let step_origin_mv = 1e3 * abs(v(out2)[0] - tran1.frame_out2)

let gain_db = db(ac1.loop_gain)
let gain_held_db = db(ac2.held_gain)
let stage1_gain_db = db(ac1.loop_gain1)
let stage2_gain_db = db(ac1.loop_gain2)
let stage1_held_db = db(ac2.held_gain1)
let stage2_held_db = db(ac2.held_gain2)
let f3db_khz = ac2.held_upper / 1e3
let f_low_hz = ac1.loop_lower
let f_low_held_hz = ac2.held_lower
let op_agreement_mv = op1.op_agreement_mv
let held_agreement_mv = op2.held_agreement_mv
if op_agreement_mv ge 10
  echo \\"ac: .op lies $&op_agreement_mv mV from the frame end, 10 mV at most, so no gain is given\\"
else
if held_agreement_mv ge 10
  echo \\"ac: the held sweep's .op lies $&held_agreement_mv mV from the frame end, 10 mV at most, so no gain is given\\"
else
if step_origin_mv ge 10
  echo \\"ac: the step run starts OUT2 $&step_origin_mv mV from the frame end, 10 mV at most, so no step gain is given\\"
else
  echo \\"gain_db = $&gain_db\\"
  echo \\"gain_held_db = $&gain_held_db\\"
  echo \\"step_gain = $&step_gain\\"
  echo \\"step_drift_mv = $&step_drift_mv\\"
  echo \\"stage1_gain_db = $&stage1_gain_db\\"
  echo \\"stage2_gain_db = $&stage2_gain_db\\"
  echo \\"stage1_held_db = $&stage1_held_db\\"
  echo \\"stage2_held_db = $&stage2_held_db\\"
  echo \\"f3db_khz = $&f3db_khz\\"
  echo \\"f_low_hz = $&f_low_hz\\"
  echo \\"f_low_held_hz = $&f_low_held_hz\\"
  echo \\"op_agreement_mv = $&op_agreement_mv\\"
end
end
end
setplot tran1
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

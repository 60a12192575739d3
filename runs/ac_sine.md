# Sine reading of gain_db

gain_db is read by .ac with the diode loops in place. As a second reading of the same
configuration, the ac bench of commit e5d5ab6 took an argument that added a transient in which
a 10 uV, 3 kHz sine drives IN with VB1 and VB2 free, and `make ac-sine` of that commit ran it on
the extracted cell of the last signoff run at tt. OUT2's amplitude was taken by correlation over
two cycles after one cycle of settling (ac::amplitude, whose tests came in commit 9427a4c).

| tree | corner | gain_db | sine_gain_db | difference |
|---|---|---|---|---|
| commit e5d5ab6, no kT/C draw | tt | 31.99 dB | 31.97 dB | 0.02 dB |
| commit e5d5ab6, no kT/C draw | ff_cold | 21.78 dB | 23.19 dB | 1.41 dB |
| commit e5d5ab6, no kT/C draw | ss_hot | 21.93 dB | no figure | the transient stalled |

The ss_hot and ff_cold rows were read through a bench entry that ran `ac::run 1` at every corner
and that was not kept. The sine transient needs ngspice's gear method, and with trapezoidal
integration it took 30 s and read 68 dB. On the tree that adds the kT/C draw, the sine transient
stops at its first time point with "timestep too small", so the comparison stands on the tree
before the draw. The sine reading, its make target and its test were then taken out of the
project, because they no longer run on the present deck; the code stands in commits e5d5ab6 to
9427a4c.

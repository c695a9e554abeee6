INT1 thermal noise: .noise of each phase's track configuration with the held storage pinned
* A transient on the slow clock finds the tracked storage voltages with the copiers holding +-I/2.
* Each phase's configuration then pins the held copier's storage through 1 GH to its tracked value.
* The storage switches are transmission gates. Their PMOS halves are pfets, whose channel noise
* the kit models; the kit's fully-on nfet_g5v0d10v5 reads low, so each conducting NMOS half gets a
* resistor of its own on-resistance across it, which carries that half's thermal noise.
* The post script (noise_post.py) turns the spectra into the sampled noise and the SNR.

.param iu=5u
.param th=244.140625n
.param slow={16 * th}
.param gap=10n
.param edge=1n
.param treset=1u

* mode: run is 1 in the transient, track1 or track2 in a phase's noise configuration
.param run=1 track1=0 track2=0
.param rpin1={1e15 * (1 - track2) + 1m * track2}
.param rpin2={1e15 * (1 - track1) + 1m * track1}
.param rsw1p=1e15 rsw1n=1e15 rsw2p=1e15 rsw2n=1e15
.param pin1p=0 pin1n=0 pin2p=0 pin2n=0

* three slow periods: DAC1 +I with -I/2 of input, then -I, then +I, so both copiers hold +-I/2
.param t1={treset + gap}
.param t2={t1 + 2 * slow}
.param t3={t2 + 2 * slow}
.param t4={t3 + 2 * slow}

xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {iu}
.param vhold={vdd - 1.1}
vop outp 0 {vhold}
von outn 0 {vhold}

vphi1 phi1 0 pwl(0 {vdd * (run + track1)} {treset} {vdd * (run + track1)} {treset + edge} {vdd * track1}
+ {t1} {vdd * track1} {t1 + edge} {vdd * (run + track1)} {t1 + slow - gap} {vdd * (run + track1)}
+ {t1 + slow - gap + edge} {vdd * track1}
+ {t2} {vdd * track1} {t2 + edge} {vdd * (run + track1)} {t2 + slow - gap} {vdd * (run + track1)}
+ {t2 + slow - gap + edge} {vdd * track1}
+ {t3} {vdd * track1} {t3 + edge} {vdd * (run + track1)} {t3 + slow - gap} {vdd * (run + track1)}
+ {t3 + slow - gap + edge} {vdd * track1})
vphi2 phi2 0 pwl(0 {vdd * (run + track2)} {treset} {vdd * (run + track2)} {treset + edge} {vdd * track2}
+ {t1 + slow} {vdd * track2} {t1 + slow + edge} {vdd * (run + track2)} {t2 - gap} {vdd * (run + track2)}
+ {t2 - gap + edge} {vdd * track2}
+ {t2 + slow} {vdd * track2} {t2 + slow + edge} {vdd * (run + track2)} {t3 - gap} {vdd * (run + track2)}
+ {t3 - gap + edge} {vdd * track2}
+ {t3 + slow} {vdd * track2} {t3 + slow + edge} {vdd * (run + track2)} {t4 - gap} {vdd * (run + track2)}
+ {t4 - gap + edge} {vdd * track2})

* DAC1 off in the reset, then +I, -I, +I; the noise configurations keep +I (dp high)
vdp dp 0 pwl(0 {vdd} {t2 - gap + 2n} {vdd} {t2 - gap + 3n} {vdd * (1 - run)} {t3 - gap + 2n} {vdd * (1 - run)}
+ {t3 - gap + 3n} {vdd})
vdn dn 0 pwl(0 {vdd * run} {t1 - gap + 2n} {vdd * run} {t1 - gap + 3n} 0 {t2 - gap + 2n} 0 {t2 - gap + 3n} {vdd * run}
+ {t3 - gap + 2n} {vdd * run} {t3 - gap + 3n} 0)
iin inn inp pwl(0 0 {t1 - 5n} 0 {t1 - 4n} {-0.25 * iu * run} {t2 - 5n} {-0.25 * iu * run} {t2 - 4n} 0)

* small-signal test current into the summing nodes, for the copiers' transconductance
iac xdut.xn xdut.xp dc 0 ac 1

* storage pins of the held copier and resistors across the conducting NMOS halves
rpin1p xdut.g1p pin1p_l {rpin1}
lpin1p pin1p_l pin1p_v 1G
vpin1p pin1p_v 0 {pin1p}
rpin1n xdut.g1n pin1n_l {rpin1}
lpin1n pin1n_l pin1n_v 1G
vpin1n pin1n_v 0 {pin1n}
rpin2p xdut.g2p pin2p_l {rpin2}
lpin2p pin2p_l pin2p_v 1G
vpin2p pin2p_v 0 {pin2p}
rpin2n xdut.g2n pin2n_l {rpin2}
lpin2n pin2n_l pin2n_v 1G
vpin2n pin2n_v 0 {pin2n}
rsw1p xdut.zp xdut.g1p {rsw1p}
rsw1n xdut.zn xdut.g1n {rsw1n}
rsw2p xdut.zp xdut.g2p {rsw2p}
rsw2n xdut.zn xdut.g2n {rsw2n}

.control
set num_threads=1
set filetype=binary

* tracked values on the slow clock, 2 ns before the falling edges that end the second period's phi2 and the
* third period's phi1 and phi2 (the reset's own edges are the first)
tran 1n 25u 0 10n
let half = v(vdd)[0] / 2
meas tran end2 when v(phi2) = $&half fall = 3
meas tran end1 when v(phi1) = $&half fall = 4
meas tran end3 when v(phi2) = $&half fall = 4
let at2 = end2 - 2n
let at1 = end1 - 2n
let at3 = end3 - 2n
meas tran held2p find v(xdut.g2p) at = $&at2
meas tran held2n find v(xdut.g2n) at = $&at2
meas tran tracked1p find v(xdut.g1p) at = $&at1
meas tran tracked1n find v(xdut.g1n) at = $&at1
meas tran tracked2p find v(xdut.g2p) at = $&at3
meas tran tracked2n find v(xdut.g2n) at = $&at3
let pins = vector(6)
let pins[0] = held2p
let pins[1] = held2n
let pins[2] = tracked1p
let pins[3] = tracked1n
let pins[4] = tracked2p
let pins[5] = tracked2n
write noise_tracked.raw pins
set held2p = $&held2p
set held2n = $&held2n
set tracked1p = $&tracked1p
set tracked1n = $&tracked1n
set tracked2p = $&tracked2p
set tracked2n = $&tracked2n

* phase 1: OTA1 tracks, OTA2 held at its value from the end of the previous phi2
alterparam run = 0
alterparam track1 = 1
alterparam pin2p = $held2p
alterparam pin2n = $held2n
reset
op
let rswp = 1 / @m.xdut.xsw1n_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let rswn = 1 / @m.xdut.xsw1n_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
set rswp = $&rswp
set rswn = $&rswn
alterparam rsw1p = $rswp
alterparam rsw1n = $rswn
reset
op
set opplot = $curplot
ac dec 1 100 100
let transfer = mag(v(xdut.g1p) - v(xdut.g1n))
set acplot = $curplot
setplot $opplot
let check = vector(7)
let check[0] = v(xdut.g1p)
let check[1] = v(xdut.g1n)
let check[2] = v(xdut.g2p)
let check[3] = v(xdut.g2n)
let check[4] = $rswp
let check[5] = $rswn
let check[6] = {$acplot}.transfer
write noise_phase1_op.raw check
noise v(xdut.g1p, xdut.g1n) iac dec 20 100 10g 1
setplot previous
write noise_phase1.raw

* phase 2: OTA2 tracks, OTA1 held at its value from the end of phi1
alterparam track1 = 0
alterparam track2 = 1
alterparam rsw1p = 1e15
alterparam rsw1n = 1e15
alterparam pin2p = 0
alterparam pin2n = 0
alterparam pin1p = $tracked1p
alterparam pin1n = $tracked1n
reset
op
let rswp = 1 / @m.xdut.xsw2n_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let rswn = 1 / @m.xdut.xsw2n_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
set rswp = $&rswp
set rswn = $&rswn
alterparam rsw2p = $rswp
alterparam rsw2n = $rswn
reset
op
set opplot = $curplot
ac dec 1 100 100
let transfer = mag(v(xdut.g2p) - v(xdut.g2n))
set acplot = $curplot
setplot $opplot
let check = vector(7)
let check[0] = v(xdut.g1p)
let check[1] = v(xdut.g1n)
let check[2] = v(xdut.g2p)
let check[3] = v(xdut.g2n)
let check[4] = $rswp
let check[5] = $rswn
let check[6] = {$acplot}.transfer
write noise_phase2_op.raw check
noise v(xdut.g2p, xdut.g2n) iac dec 20 100 10g 1
setplot previous
write noise_phase2.raw
.endc
.end

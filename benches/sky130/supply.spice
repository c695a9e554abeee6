INT1 supply current in the first-order bench loop at 0.85 I DC, 16 periods after start-up
* The post script (supply_post.py) reads supply.raw and prints idd_ua and the loop's peak state.

.param iu=5u
.param th=244.140625n
.param period={2 * th}
.param gap=10n
.param edge=1n
.param treset=1u
.param input=0.85

xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {iu}

* outputs held near the summing nodes' voltage, as INT2's input would hold them; bigcopier bench moves
* vhold for a topology whose summing nodes sit near vss
.param vhold={vdd - 1.1}
vop outp 0 {vhold}
von outn 0 {vhold}

* both phases high until treset settle both copiers to one state, then the 2.048 MHz clock
vrst rst 0 pwl(0 1 {treset} 1 {treset + edge} 0)
vc1 c1 0 pulse(0 1 {treset + gap} {edge} {edge} {th - gap - edge} {period})
vc2 c2 0 pulse(0 1 {treset + gap + th} {edge} {edge} {th - gap - edge} {period})
bphi1 phi1 0 v = {vdd} * max(v(rst), v(c1))
bphi2 phi2 0 v = {vdd} * max(v(rst), v(c2))

* bench comparator on outp - outn, latched in the 2 ns after phi2 falls
bcmp cmp 0 v = 0.5 * (1 + tanh((i(vop) - i(von)) / 10n))
vstb stb 0 pulse(0 1 {treset + 2 * th + edge} 0.1n 0.1n 2n {period})
bq 0 q i = 5m * v(stb) * (v(cmp) - v(q))
cq q 0 1p
rq q 0 1T

* a positive state sets dn, which steers DAC1's I into the n summing node; DAC1 is off in the reset
bdn dn 0 v = {vdd} * (v(rst) + (1 - v(rst)) * v(q))
bdp dp 0 v = {vdd} * (v(rst) + (1 - v(rst)) * (1 - v(q)))

* DC input, differential
iin inn inp dc {input * iu / 2}

.control
set num_threads=1
set filetype=binary
save v(phi1) v(phi2) v(dp) v(dn) i(vop) i(von) i(vdd)
tran 1n 13.2u 0 10n
write supply.raw
.endc
.end

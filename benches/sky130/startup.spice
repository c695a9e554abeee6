INT1 start-up in the first-order bench loop at zero input, from a 1 us supply ramp
* The post script (startup_post.py) reads startup_low.raw and startup_high.raw, with the storage nodes
* started at 0 V and at VDD, and prints the later settling time.
* The nodes read inside the block are labelled in its layout, so the deck runs on either netlist.

.param iu=5u
.param th=244.140625n
.param period={2 * th}
.param gap=10n
.param edge=1n
.param ramp=1u

* storage start: 0 V or VDD, as a fraction of VDD
.param start=0

xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1

* supply and reference current ramp up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
iref vdd ibias pwl(0 0 {ramp} {iu})

* outputs held near the summing nodes' voltage, as INT2's input would hold them; bigcopier bench moves
* vhold for a topology whose summing nodes sit near vss
.param vhold={vdd - 1.1}
vop outp 0 {vhold}
von outn 0 {vhold}

* clock from the first period, at the level of the supply as it rises
vc1 c1 0 pulse(0 1 {gap} {edge} {edge} {th - gap - edge} {period})
vc2 c2 0 pulse(0 1 {gap + th} {edge} {edge} {th - gap - edge} {period})
bphi1 phi1 0 v = v(vdd) * v(c1)
bphi2 phi2 0 v = v(vdd) * v(c2)

* bench comparator on outp - outn, latched in the 2 ns after phi2 falls
bcmp cmp 0 v = 0.5 * (1 + tanh((i(vop) - i(von)) / 10n))
vstb stb 0 pulse(0 1 {2 * th + edge} 0.1n 0.1n 2n {period})
bq 0 q i = 5m * v(stb) * (v(cmp) - v(q))
cq q 0 1p
rq q 0 1T

* a positive state sets dn, which steers DAC1's I into the n summing node
bdn dn 0 v = v(vdd) * v(q)
bdp dp 0 v = v(vdd) * (1 - v(q))

* zero input
iin inn inp dc 0

.ic v(xdut.g1p)={start * vdd} v(xdut.g1n)={start * vdd} v(xdut.g2p)={start * vdd} v(xdut.g2n)={start * vdd}

.control
set num_threads=1
set filetype=binary
foreach level 0 1
  alterparam start = $level
  reset
  save v(phi1) v(phi2) v(dp) v(dn) i(vop) i(von) i(vdd) v(xdut.xp) v(xdut.xn)
  save v(xdut.vbp) v(xdut.vcp) v(xdut.vcn) v(xdut.vcc) v(xdut.vcm) v(xdut.vcmr) v(xdut.vbc)
  save v(xdut.g1p) v(xdut.g1n) v(xdut.g2p) v(xdut.g2n)
  tran 1n 32u 0 10n
  if $level = 0
    write startup_low.raw
  else
    write startup_high.raw
  end
end
.endc
.end

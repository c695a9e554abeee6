INT1 headroom: saturation margin of every stage at the largest state
* OTA2's storage is pinned through 1 GH at a difference solved for +-3.5 I, and the input current is solved so
* that OTA1 tracks the same state. headroom_post.py reads the last operating point of each run. A PMOS pair
* delivers its current into the summing node, so its state is the n side's current less the p side's
* (pairsign -1).

.param iu=5u

* phase and data: clk1 and clk2 are the clock levels, datap 1 steers DAC1 into xp (dp high, dn low)
.param clk1=1 clk2=0 datap=1
.param input=0
.param rpin=1m cm=1 pin=0

xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {iu}

* outputs held near the summing nodes' voltage, as INT2's input would hold them; bigcopier bench moves
* vhold for a topology whose summing nodes sit near vss
.param vhold={vdd - 1.1}
vop outp 0 {vhold}
von outn 0 {vhold}

vphi1 phi1 0 {vdd * clk1}
vphi2 phi2 0 {vdd * clk2}
vdp dp 0 {vdd * datap}
vdn dn 0 {vdd * (1 - datap)}
iin inn inp {input}

* storage pins of the held copier, pin apart about cm
rpin2p xdut.g2p pin2p_l {rpin}
lpin2p pin2p_l pin2p_v 1G
vpin2p pin2p_v 0 {cm + pin / 2}
rpin2n xdut.g2n pin2n_l {rpin}
lpin2n pin2n_l pin2n_v 1G
vpin2n pin2n_v 0 {cm - pin / 2}

.control
set num_threads=1
set filetype=binary

* target state in units of I, its tolerance in percent, the pin's search span in V and the step count
set unit = 5e-6
set state = 3.5
set tolerance = 0.5
set span = 1.5
set steps = 40

* storage common mode: both copiers tracking, then OTA1 tracking with OTA2 pinned there at zero difference
alterparam clk2 = 1
alterparam rpin = 1e15
reset
op
let common = (v(xdut.g1p) + v(xdut.g1n)) / 2
set common = $&common
alterparam clk2 = 0
alterparam rpin = 1m
alterparam cm = $common
reset
op
let common = (v(xdut.g1p) + v(xdut.g1n)) / 2
set common = $&common
alterparam cm = $common
echo "headroom: storage common mode $common V"

foreach polarity 1 -1
  if $polarity > 0
    alterparam datap = 1
    set run = pos
  else
    alterparam datap = 0
    set run = neg
  end

  * OTA2's pin by bisection on the span, then the input current by secant, one op a step
  set low = 0
  set high = $span
  let middle = $span / 2
  set middle = $&middle
  let next = $polarity * middle
  set pin = $&next
  set input = 0
  set started = 0
  set converged = 0
  set count = 0
  repeat $steps
    let count = $count + 1
    set count = $&count
    alterparam pin = $pin
    alterparam input = $input
    reset
    save all
    * headroom probes, written by bigcopier bench for the netlist it runs
    set pair1p = ( @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] )
    set pair1n = ( @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] )
    set pair2p = ( @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] )
    set pair2n = ( @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id] )
    set devices = 154
    set pairsign = 1
    save @m.xdut.xbias_vbp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vbp_nc.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_nc.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vbp_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vbp_c.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_c.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xbias_vbp_c.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_c.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xbias_vbp_c.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_c.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xbias_vbp_c.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vbp_c.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vcp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias_vcp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vcc_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias_vcc_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vcm_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vcm_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vpw_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xbias_vpw_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vcn_pm0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vcn_pm0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vcn_pm1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vcn_pm1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota1_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota1_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota1_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota1_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota1_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota1_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_p1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_p1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota2_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota2_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota2_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota2_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_p1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_conv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_conv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_conv_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_conv_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_conv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_conv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_conv_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_conv_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_conv_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_conv_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xconv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xconv_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_p1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsink_trim_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsink_trim_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmsink_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmsink_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcmsink_p0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmsink_p0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota1_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota1_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota1_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota1_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota1_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota1_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota1_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota1_n1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota1_n1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota2_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota2_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_ota2_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota2_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_ota2_n1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_conv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_conv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc_conv_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_conv_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_conv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_conv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_conv_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_conv_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp_conv_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_conv_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xconv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xconv_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xconv_n1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsink_trim_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsink_trim_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmsink_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmsink_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcmsink_n0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmsink_n0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xbias_vbt_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xbias_vbt_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail1_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail1_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail1_1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail1_1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail1_2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail1_2.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_2.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail1_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail1_3.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_3.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xcsn1_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn1_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xcsn1_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn1_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail2_1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail2_1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail2_2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail2_2.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_2.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail2_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail2_3.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_3.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xcsn2_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn2_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[id]
    save @m.xdut.xcsn2_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn2_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail3_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail3_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail3_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail3_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail3_1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail3_1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xtail3_1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail3_1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xpair3_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair3_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    save @m.xdut.xcsn3_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn3_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc3_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc3_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc3_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc3_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp3_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp3_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp3_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp3_p0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp3_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp3_p0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xpair3_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xpair3_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    save @m.xdut.xcsn3_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn3_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc3_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc3_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc3_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc3_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp3_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp3_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp3_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp3_n0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcsp3_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp3_n0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmr_tail_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmr_tail_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmr_in_p.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcmr_in_p.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    save @m.xdut.xcmr_ref_p.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcmr_ref_p.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    save @m.xdut.xcmr_tail_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmr_tail_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmr_in_n.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcmr_in_n.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    save @m.xdut.xcmr_ref_n.xm1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcmr_ref_n.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    save @m.xdut.xcmr_mirror0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcmr_mirror0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xdac_src0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdac_src0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdac_src0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdac_src0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xdac_csp0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdac_csp0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdac_csp0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdac_csp0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdac_csp0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdac_csp0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xtwin_src_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_src_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xtwin_csp_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_csp_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xtwin_csp_p.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_csp_p.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xtwin_csp_p.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_csp_p.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xtwin_src_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_src_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xtwin_csp_n.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_csp_n.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xtwin_csp_n.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_csp_n.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xtwin_csp_n.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xtwin_csp_n.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xdump0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdump0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdump0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdump0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdump0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdump0.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xdump1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdump1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdump1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdump1.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xdump1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xdump1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    * end of headroom probes
    op
    let pin = $pin
    let input = $input

    * states in units of I from the top device of every pair stack
    let sum1p = 0
    foreach name $pair1p
      let sum1p = sum1p + $name
    end
    let sum1n = 0
    foreach name $pair1n
      let sum1n = sum1n + $name
    end
    let sum2p = 0
    foreach name $pair2p
      let sum2p = sum2p + $name
    end
    let sum2n = 0
    foreach name $pair2n
      let sum2n = sum2n + $name
    end
    let state1 = $pairsign * (sum1p - sum1n) / $unit
    let state2 = $pairsign * (sum2p - sum2n) / $unit
    let miss1 = $polarity * state1 - $state
    let miss2 = $polarity * state2 - $state
    let limit = $tolerance / 100 * $state
    if abs(miss1) <= limit & abs(miss2) <= limit
      set converged = 1
      break
    end

    * move OTA2 until it holds the state, and only then the input current
    if abs(miss2) > limit
      if miss2 < 0
        set low = $middle
      else
        set high = $middle
      end
      let middle = ($low + $high) / 2
      set middle = $&middle
      let next = $polarity * middle
      set pin = $&next
    else
      if $started = 0
        let next = $input + $polarity * $unit
        set started = 1
      else
        let next = $input - miss1 * ($input - $previous) / (miss1 - $previous_miss)
      end
      set previous = $input
      set previous_miss = $&miss1
      set input = $&next
    end
  end

  * the last op's plot, with the solve's own record
  let converged = $converged
  let pairsign = $pairsign
  let count = $count
  let devices = $devices
  let common = $common
  if $converged = 0
    echo "headroom: error: run $run did not reach $state I within $tolerance % in $steps steps"
  end
  echo "headroom: run $run after $count steps"
  write headroom_{$run}.raw
end
.endc
.end

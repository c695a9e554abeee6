INT1 settling: step of 1.85 I from 1.35 I into 3.2 I, each half phase alone against the fs/16 clock
* The post script (settling_post.py) reads the six raw files and prints error_pct, the worst case.
* The slope and C_s lines read device operating points, so they need the schematic netlist.
* Three more runs close INT1 in the bench loop at 2.048 MHz: one period of +I and of -I for the output
* scale, then 0.1 I DC, whose growth in each period the post script checks against its DAC1 data.

.param iu=5u
.param th=244.140625n
.param slow={16 * th}
.param gap=10n
.param edge=1n
.param treset=1u
.param tread=100n

* run selection: pol is the step's sign, fast1 and fast2 put phi1 or phi2 of the step period at 2.048 MHz
.param pol=1 fast1=0 fast2=0
.param ta={slow + fast1 * (th - slow)}
.param tb={slow + fast2 * (th - slow)}

* period starts: preload, step, read; the runs stop at 17 us, after the read period's phi1 has risen
.param t1={treset + gap}
.param t2={t1 + 2 * slow}
.param t3={t2 + ta + tb}

* bench loop: loop selects it, input is its DC input and pulse the full-scale input of period 6
.param loop=0 input=0 pulse=0
.param period={2 * th}
.param tpulse={treset + gap + 6 * period}

xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {iu}

* outputs held near the summing nodes' voltage, as INT2's input would hold them; bigcopier bench moves
* vhold for a topology whose summing nodes sit near vss
.param vhold={vdd - 1.1}
vop outp 0 {vhold}
von outn 0 {vhold}

* both phases high with DAC1 off settle both copiers to the same zero state
vphi1 s1 0 pwl(0 {vdd} {treset} {vdd} {treset + edge} 0
+ {t1} 0 {t1 + edge} {vdd} {t1 + slow - gap} {vdd} {t1 + slow - gap + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + ta - gap} {vdd} {t2 + ta - gap + edge} 0
+ {t3} 0 {t3 + edge} {vdd})
vphi2 s2 0 pwl(0 {vdd} {treset} {vdd} {treset + edge} 0
+ {t1 + slow} 0 {t1 + slow + edge} {vdd} {t1 + 2 * slow - gap} {vdd} {t1 + 2 * slow - gap + edge} 0
+ {t2 + ta} 0 {t2 + ta + edge} {vdd} {t2 + ta + tb - gap} {vdd} {t2 + ta + tb - gap + edge} 0)

* DAC1 adds pol * I in every period; its data change in the gap before phi1
vdp sdp 0 pwl(0 {vdd} {t1 - gap + 2n} {vdd} {t1 - gap + 3n} {vdd * (1 + pol) / 2})
vdn sdn 0 pwl(0 {vdd} {t1 - gap + 2n} {vdd} {t1 - gap + 3n} {vdd * (1 - pol) / 2})

* differential input: 0.35 I in the preload period and 0.85 I in the step period
iin inn inp pwl(0 0 {t1 - 5n} 0 {t1 - 4n} {pol * 0.35 * iu / 2}
+ {t2 - 5n} {pol * 0.35 * iu / 2} {t2 - 4n} {pol * 0.85 * iu / 2}
+ {t3 - 5n} {pol * 0.85 * iu / 2} {t3 - 4n} 0)

* bench loop clock: both phases high until treset, then 2.048 MHz
vrst rst 0 pwl(0 1 {treset} 1 {treset + edge} 0)
vc1 c1 0 pulse(0 1 {treset + gap} {edge} {edge} {th - gap - edge} {period})
vc2 c2 0 pulse(0 1 {treset + gap + th} {edge} {edge} {th - gap - edge} {period})

* bench comparator on outp - outn, latched in the 2 ns after phi2 falls
bcmp cmp 0 v = 0.5 * (1 + tanh((i(vop) - i(von)) / 10n))
vstb stb 0 pulse(0 1 {treset + 2 * th + edge} 0.1n 0.1n 2n {period})
bq 0 q i = 5m * v(stb) * (v(cmp) - v(q))
cq q 0 1p
rq q 0 1T

* clocks and data from the step sources or from the loop; a positive state sets dn, DAC1 off in the reset
bphi1 phi1 0 v = v(s1) * ({1 - loop}) + ({loop * vdd}) * max(v(rst), v(c1))
bphi2 phi2 0 v = v(s2) * ({1 - loop}) + ({loop * vdd}) * max(v(rst), v(c2))
bdn dn 0 v = v(sdn) * ({1 - loop}) + ({loop * vdd}) * (v(rst) + (1 - v(rst)) * v(q))
bdp dp 0 v = v(sdp) * ({1 - loop}) + ({loop * vdd}) * (v(rst) + (1 - v(rst)) * (1 - v(q)))

* loop input: DC and the pulse, differential
iloop inn inp pwl(0 {input * iu / 2} {tpulse - 5n} {input * iu / 2} {tpulse - 4n} {(input + pulse) * iu / 2}
+ {tpulse + period - 5n} {(input + pulse) * iu / 2} {tpulse + period - 4n} {input * iu / 2})

.control
set num_threads=1
set filetype=binary
* reference (case 0), then phi1 (case 1) and phi2 (case 2) alone at 2.048 MHz, in both polarities
foreach sign 1 -1
  foreach case 0 1 2
    alterparam pol = $sign
    if $case = 1
      alterparam fast1 = 1
    else
      alterparam fast1 = 0
    end
    if $case = 2
      alterparam fast2 = 1
    else
      alterparam fast2 = 0
    end
    reset
    save v(phi1) v(phi2) i(vop) i(von) i(vdd)
    * pair probes, written by bigcopier bench for the netlist it runs
    save @m.xdut.xpair1_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair1_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair1_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair1_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair1_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair2_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair2_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_p1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair2_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair2_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[gmbs] @m.xdut.xpair2_n1.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair3_p0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_p0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xpair3_n0.xm1_1.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_2.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_3.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_4.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_5.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_6.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_7.msky130_fd_pr__nfet_03v3_nvt[cgg] @m.xdut.xpair3_n0.xm1_8.msky130_fd_pr__nfet_03v3_nvt[cgg]
    save @m.xdut.xtail1_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail1_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xtail2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xtail2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xconv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xconv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xconv_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsp_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcsp_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xsrc_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsrc_ota2_n0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsn2_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn2_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcsn2_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcsn2_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xsink_trim_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsink_trim_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xsink_trim_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsink_trim_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmsink_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmsink_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @m.xdut.xcmsink_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcmsink_n0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    save @c.xdut.xcs1_p.c1[capacitance] @c.xdut.xcs2_p.c1[capacitance]
    * end of pair probes
    tran 1n 17u 0 10n
    if $sign > 0
      write settling_pos_{$case}.raw
    else
      write settling_neg_{$case}.raw
    end
  end
end

* the loop: the scale from one period of +I and of -I, then 12 periods at 0.1 I DC
alterparam pol = 0
alterparam fast1 = 0
alterparam fast2 = 0
alterparam loop = 1
foreach sign 1 -1
  alterparam input = 0
  alterparam pulse = $sign
  reset
  save v(phi1) v(phi2) v(dp) v(dn) i(vop) i(von)
  tran 1n 4.9u 0 10n
  if $sign > 0
    write growth_pos.raw
  else
    write growth_neg.raw
  end
end
alterparam input = 0.1
alterparam pulse = 0
reset
save v(phi1) v(phi2) v(dp) v(dn) i(vop) i(von)
tran 1n 7u 0 10n
write growth_dc.raw
.endc
.end

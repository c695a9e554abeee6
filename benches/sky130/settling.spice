INT1 settling: step of 1.85 I from 1.35 I into 3.2 I, each half phase alone against the fs/16 clock
* The post script (settling_post.py) reads the six raw files and prints error_pct, the worst case.
* The slope and C_s lines read device operating points, so they need the schematic netlist.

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

xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {iu}

* outputs held near the summing nodes' voltage, as INT2's input would hold them
vop outp 0 {vdd - 1.1}
von outn 0 {vdd - 1.1}

* both phases high with DAC1 off settle both copiers to the same zero state
vphi1 phi1 0 pwl(0 {vdd} {treset} {vdd} {treset + edge} 0
+ {t1} 0 {t1 + edge} {vdd} {t1 + slow - gap} {vdd} {t1 + slow - gap + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + ta - gap} {vdd} {t2 + ta - gap + edge} 0
+ {t3} 0 {t3 + edge} {vdd})
vphi2 phi2 0 pwl(0 {vdd} {treset} {vdd} {treset + edge} 0
+ {t1 + slow} 0 {t1 + slow + edge} {vdd} {t1 + 2 * slow - gap} {vdd} {t1 + 2 * slow - gap + edge} 0
+ {t2 + ta} 0 {t2 + ta + edge} {vdd} {t2 + ta + tb - gap} {vdd} {t2 + ta + tb - gap + edge} 0)

* DAC1 adds pol * I in every period; its data change in the gap before phi1
vdp dp 0 pwl(0 {vdd} {t1 - gap + 2n} {vdd} {t1 - gap + 3n} {vdd * (1 + pol) / 2})
vdn dn 0 pwl(0 {vdd} {t1 - gap + 2n} {vdd} {t1 - gap + 3n} {vdd * (1 - pol) / 2})

* differential input: 0.35 I in the preload period and 0.85 I in the step period
iin inn inp pwl(0 0 {t1 - 5n} 0 {t1 - 4n} {pol * 0.35 * iu / 2}
+ {t2 - 5n} {pol * 0.35 * iu / 2} {t2 - 4n} {pol * 0.85 * iu / 2}
+ {t3 - 5n} {pol * 0.85 * iu / 2} {t3 - 4n} 0)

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
.endc
.end

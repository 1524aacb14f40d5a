.subckt pump5v_amp_body FULL VREF VDDP VDD VSS rtop rfb sense sensefb
* The two loops close outside this subcircuit (rtop to rfb, sense to sensefb), so benches/amp_ac.sp
* can break them.

* FULL SWITCH AND ITS DRIVE
XIn fullb FULL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIp fullb FULL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 150 um: 28 Ohm at ss_cold (14 mV at 0.5 mA)
XSw0 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15 mult=15


* TAIL BIAS
* 1 uA from 1 MOhm for the VREF/R1 amplifier alone: a tail mirrored from VREF/R1 there would make
* that loop self-biased, with a zero-current state and a start-up circuit to go with it.
XRb0 VDD rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb3 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb4 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb5 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb6 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb7 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb8 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb9 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb10 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb11 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb12 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb13 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb14 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb15 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb16 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb17 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb18 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRb19 rb19 nb VSS sky130_fd_pr__res_high_po w=0.35 l=50
XMb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA copied from VREF/R1 for the gate amplifier and the replica follower's sink
XMc nc bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbc nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF/R1
* The pair's VREF side only sees a gate. Diode loads keep the loop gain near 20 and the BG pole
* high, so the capacitor on the resistor's top is the dominant pole.
XMp1 da rfb tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 bg VREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt loads: the 1.8 V pfet at L >= 0.5 needs about 1 V of Vsg at a microampere, too much
* headroom at 1.62 V
XMla da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlb bg bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* twice the diode: 2 uA into R1 with the pair balanced
XMi0 rtop bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
* R1, 12 units, 600 kOhm
XR10 rtop r11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR11 r11 r12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR12 r12 r13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR13 r13 r14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR14 r14 r15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR15 r15 r16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR16 r16 r17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR17 r17 r18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR18 r18 r19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR19 r19 r110 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR110 r110 r111 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR111 r111 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
* three units, about 0.7 pF, for the sixteen mirror gates on BG
XCr0 VSS rtop VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3

* FLOOR: REPLICA STACK
* I_s = VREF/R1 (2 uA), so T = |Vtp| + I_s*R2 = |Vtp| + VREF/3
XMs0 t bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
* replica of the core's MP switch (W/L 60) at 1 uA a square, the switch's density at 60 uA near
* the end of a transfer, its n-well on its source as in the core
XMp m m t t sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R2, 4 units, 200 kOhm
XR20 m r21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR21 r21 r22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR22 r22 r23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR23 r23 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* PULL-DOWN BIAS
* Five times the replica's current into a fifth of R2 sets MB = M at 40 kOhm. The pull-down's
* gates are kept off M, because VDDP's fall after FULL couples through them into T.
XMsb0 tb bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
XMpb mb mb tb tb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2b00 mb r2b1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 m=5 mult=5
XR2b10 r2b1 r2b2 VSS sky130_fd_pr__res_high_po w=0.35 l=50 m=5 mult=5
XR2b20 r2b2 r2b3 VSS sky130_fd_pr__res_high_po w=0.35 l=50 m=5 mult=5
XR2b30 r2b3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50 m=5 mult=5

* FOLLOWER GATE
* The amplifier sets g so that its sensed input sits on t. While FULL is low it senses VDDP itself,
* so the output follower's Vgs shift under the drivers' draw is taken out by the loop. While FULL is
* high it senses t2, the source of a replica follower, which keeps g near its working level and
* lets VDDP come down onto the floor without a slewed gate behind it.
* replica follower at the output follower's density (2 uA in 2.7 um, 150 uA in 200 um)
XMn0 VDD g t2 VSS sky130_fd_pr__nfet_03v3_nvt w=2.7 l=0.5 ad=0.78 as=0.78 pd=6.98 ps=6.98
XMk t2 nc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs0 VDDP FULL sense VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSs1 t2 fullb sense VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 uA tail, pair near strong inversion: more slew at the same gm, since g must climb about
* 0.1 V within a few periods of the draw's step
XMt2 tail2 nc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq1 dq t tail2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq2 g sensefb tail2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide loads, low Vdsat: g must reach within 0.1 V of VDD at ss_cold
XMqa dq dq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMqb g dq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* dominant pole of the gate loop, about 1.7 pF: unity gain near 3 MHz, under the output pole
XCg0 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2

* OUTPUT STAGE
* native follower, 200 um: 150 uA at the floor, up to the drivers' 0.8 mA half-periods
XMo0 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20
* pull-down, 75 units at 2 uA each on MB: 150 uA at the floor, the output stage's bias. It backs
* off as VDDP dips, so the follower's Vgs grows only with the asinh of the draw over twice the bias.
XMd0 pd mb VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=75 mult=75
* open while FULL is high, so the pull-down never fights the switch
XMe pd fullb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DECOUPLING
* 72 x 200 um2 of thin gate oxide, about 120 pF: the first half-period after a freeze draws about
* 8 pC, most of it before the follower's current has risen
XDc0 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=72 mult=72
.ends pump5v_amp_body

.subckt pump5v_amp FULL VREF VDDP VDD VSS
Xb FULL VREF VDDP VDD VSS rtop rtop sense sense pump5v_amp_body
.ends pump5v_amp

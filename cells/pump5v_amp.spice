* The two loops close outside this subcircuit (rtop to rfb, sense to sensefb), so benches/amp_ac.sp
* can break them.
.subckt pump5v_amp_body FULL VREF VDDP VDD VSS rtop rfb sense sensefb

* FULL SWITCH AND ITS DRIVE
XIn fullb FULL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIp fullb FULL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 150 um: 28 Ohm at ss_cold (14 mV at 0.5 mA)
XSw0 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw1 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw2 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw3 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw4 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw5 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw6 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw7 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw8 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw9 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw10 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw11 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw12 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw13 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSw14 VDDP fullb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAIL BIAS
* 1 uA from 1 MOhm for the VREF/R1 amplifier alone: a tail mirrored from VREF/R1 there would make
* that loop self-biased, with a zero-current state and a start-up circuit to go with it. Its tail
* sets only that loop's gain and speed, not the current it makes.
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
* high, so the 1 pF on the resistor's top is the dominant pole.
XMp1 da rfb tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 bg VREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt loads: the 1.8 V pfet at L >= 0.5 needs about 1 V of Vsg at a microampere, too much
* headroom at 1.62 V
XMla da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlb bg bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* twice the diode: 2 uA into R1 with the pair balanced
XMi0 rtop bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi1 rtop bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
* dominant pole of the VREF/R1 loop
XCr VSS rtop VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FLOOR: REPLICA STACK
* I_s = VREF/R1 (2 uA); T = |Vtp| + I_s*R2 = |Vtp| + VREF/3
XMs0 t bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMs1 t bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* replica of the core's MP switch (W/L 60) at 1 uA a square, the switch's density at 60 uA near
* the end of a transfer; n-well on its source as in the core
XMp m m t t sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R2, 4 units, 200 kOhm
XR20 m r21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR21 r21 r22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR22 r22 r23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR23 r23 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* FOLLOWER GATE
* The amplifier sets g so that its sensed input sits on t. While FULL is low it senses VDDP itself,
* so the output follower's Vgs shift under the drivers' draw is taken out by the loop. While FULL is
* high it senses t2, the source of a replica follower, which keeps g near its working level and
* lets VDDP come down onto the floor without a slewed gate behind it.
* replica follower at the output follower's density (2 uA in 4 um, 100 uA in 200 um)
XMn0 VDD g t2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk t2 nc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs0 VDDP FULL sense VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSs1 t2 fullb sense VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 tail2 nc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq1 dq t tail2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq2 g sensefb tail2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqa dq dq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMqb g dq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dominant pole of the gate loop, about 1.7 pF: unity gain near 5 MHz, under the output pole
* (gm of the follower and the pull-down over the decoupling, about 14 MHz at no load)
XCg0 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCg1 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT STAGE
* native follower, 200 um: 100 uA at the floor, up to the drivers' 1.3 mA peaks
XMo0 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo1 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo2 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo3 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo4 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo5 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo6 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo7 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo8 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo9 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo10 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo11 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo12 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo13 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo14 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo15 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo16 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo17 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo18 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo19 VDD g VDDP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull-down, 50 x the replica on the same gate: 100 uA at the floor, the output stage's bias,
* whose gm with the follower's sets the output pole; it draws more only while VDDP is above t
XMd0 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd7 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd8 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd9 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd10 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd11 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd12 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd13 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd14 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd15 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd16 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd17 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd18 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd19 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd20 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd21 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd22 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd23 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd24 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd25 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd26 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd27 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd28 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd29 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd30 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd31 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd32 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd33 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd34 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd35 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd36 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd37 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd38 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd39 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd40 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd41 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd42 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd43 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd44 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd45 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd46 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd47 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd48 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd49 pd m VDDP VDDP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* open while FULL is high, so the pull-down never fights the switch
XMe pd fullb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DECOUPLING
* 36 x 200 um2 of thin gate oxide, about 60 pF
XDc0 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc1 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc2 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc3 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc4 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc5 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc6 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc7 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc8 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc9 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc10 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc11 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc12 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc13 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc14 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc15 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc16 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc17 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc18 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc19 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc20 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc21 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc22 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc23 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc24 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc25 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc26 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc27 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc28 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc29 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc30 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc31 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc32 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc33 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc34 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDc35 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends pump5v_amp_body

.subckt pump5v_amp FULL VREF VDDP VDD VSS
Xb FULL VREF VDDP VDD VSS rtop rtop sense sense pump5v_amp_body
.ends pump5v_amp

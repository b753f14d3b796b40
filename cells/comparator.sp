* pixel comparator
.subckt comparator RAMP PD EN TRK OUT VBP VDDPIX VSS mult=1

* enable inverters
XMENP enb EN VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u m={mult}
XMENN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
XMTKP trkb TRK VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u m={mult}
XMTKN trkb TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}

* tail gate switch
* PMOS pass because VBP sits 0.3 to 0.45 V under VDDPIX, too high for an NMOS at slow
XMGP vbl enb VBP VDDPIX sg13_lv_pmos w=0.3u l=0.13u m={mult}
XMGU vbl EN VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u m={mult}

* tail and trickle
* 200 nA from a 2:1 copy of the 100 nA cluster diode (4u/2u against 2u/2u)
XMT tail vbl VDDPIX VDDPIX sg13_lv_pmos w=4u l=2u m={mult}
* a quarter of the tail before CMPEN, so the common source moves only n Vt ln 4 at enable
XMTK tk VBP VDDPIX VDDPIX sg13_lv_pmos w=1u l=2u m={mult}
* as wide as XMTK, so that the two share one strip of active
XMTKS tail trkb tk VDDPIX sg13_lv_pmos w=1u l=0.13u m={mult}

* input pair, n-well on VDDPIX
* about 15 nA/um at L 1u (250 nA of tail with the trickle) is gm/ID 30 to 33 (tt, slow tables), Vsg 0.35 V at slow leaves the tail 0.1 V at 0.60 V in
* WL 8 um2 gives 1.1 mV sigma for the pair
XM1 n1 RAMP tail VDDPIX sg13_lv_pmos w=8u l=1u m={mult}
XM2 n2 PD tail VDDPIX sg13_lv_pmos w=8u l=1u m={mult}

* mirror load, output on the ramp side
* 120 nA/um at L 4u. At 60 nA/um (2u/4u) the fast table's Vgs was 0.12 V, 4 Vt at 70 C, so n1 rested at
* the edge of XM4's saturation with 50 mV left to fall, and the second stage could not cut XM5 below
* XM6 quickly; 1u/4u has Vgs 0.155 V at fast (0.22 V tt, 0.28 V slow).
* gm/ID 20 fast, 22 tt, 24 slow is 0.75 of the pair's; its 3.9 mV um sigma is 2 mV at WL 4 um2,
* and the offset sigma at slow went from 1.38 to 2.58 mV with it (doc/notes/decision-delay-fast.rst)
XM3 n2 n2 VSS VSS sg13_lv_nmos w=1u l=4u m={mult}
XM4 n1 n2 VSS VSS sg13_lv_nmos w=1u l=4u m={mult}

* second stage
* the mirror's length at half its width sinks about 60 nA at balance, a little more than XM6
* supplies, so the output rests low with equal inputs
XM5 o2 n1 VSS VSS sg13_lv_nmos w=0.5u l=4u m={mult}
* 40 nA, two fifths of the 2u/2u cluster diode's 100 nA; at 20 nA the balance ratio of 3
* gave 4.3 mV of systematic offset at fast, which a 4 mV overdrive could not beat
XM6 o2 vbl VDDPIX VDDPIX sg13_lv_pmos w=0.8u l=2u m={mult}
* holds the output low while disabled
XM7 o2 enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}

* boost trigger
* A stage of its own on o2 starts the boost at 0.46 V (slow), 0.39 V (tt) or 0.31 V (fast), under
* the output inverter, so o2 either rests below it or snaps through.
* Both devices are short. A 0.25u or longer NMOS trips at 0.13 V at fast, where o2's glitch at CMPEN
* and equal inputs reach it. The trip sits above the 0.44 V (slow) and 0.22 V (fast) that o2 reaches
* while the ramp line settles after CMPEN 0.3 mV under the node (doc/notes/comparator-near-threshold.rst).
XMDN det o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
* 40 nA (slow), 150 nA (tt) or 370 nA (fast) from VBP while o2 is high, and nothing while o2 rests
* low; a short load tracks the short NMOS
XMDP det VBP VDDPIX VDDPIX sg13_lv_pmos w=0.6u l=0.13u m={mult}

* boosting transistor
* Once det falls, XMB opens and XMBC adds about 80 nA to XM6's 40 nA on o2.
* XMBC sits on the supply side, so bst is held at VDDPIX while the comparator is on and the switch
* is off. With the switch on the supply side, bst floated down to 0.25 V and XMB pulled it back up
* at the trigger's snap, and 2 of 40 slow offset samples stopped there in ngspice. Its gate stays on
* vbl, so a locked pixel has no path from VDDPIX through the boost into o2.
* While the comparator is off, bst is held by nothing but the leakage of XMBC and XMB, and some
* mismatch samples lose their operating point there (doc/notes/testmode-stops.rst).
* twice XM6's current at half its length, because o2's rise kicks n1 up through XM5 and a copy of
* XM6 alone then left o2 parked at the output inverter's threshold at fast
XMBC bst vbl VDDPIX VDDPIX sg13_lv_pmos w=0.8u l=1u m={mult}
* as wide as XMBC, to share its strip and XM6's o2 diffusion; off, it leaks about 1 nA at fast, 70 C
XMB o2 det bst VDDPIX sg13_lv_pmos w=0.8u l=0.13u m={mult}

* output inverter
* The wide PMOS lifts the switching point to 0.55 V (slow), 0.56 V (tt) and 0.57 V (fast) with the gate
* area of the 0.15u/0.5u before it, so it stands further above the boost trigger.
XMOP outb o2 VDDPIX VDDPIX sg13_lv_pmos w=0.3u l=0.25u m={mult}
XMON outb o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
* minimum buffer, its load is the fire latch's gate and the output stub
XMOP2 OUT outb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u m={mult}
XMON2 OUT outb VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
.ends comparator

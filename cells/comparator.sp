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

* boosting transistor
* switches in a second tail copy once the output starts to fire, so the pair's imbalance grows faster;
* a plain switch to VDDPIX would draw microamps until the lock
XMBC bst vbl VDDPIX VDDPIX sg13_lv_pmos w=4u l=2u m={mult}
XMB tail outb bst VDDPIX sg13_lv_pmos w=0.3u l=0.13u m={mult}

* input pair, n-well on VDDPIX
* about 15 nA/um at L 1u (250 nA of tail with the trickle) is gm/ID 30 to 33 (tt, slow tables), Vsg 0.35 V at slow leaves the tail 0.1 V at 0.60 V in
* WL 8 um2 gives 1.1 mV sigma for the pair
XM1 n1 RAMP tail VDDPIX sg13_lv_pmos w=8u l=1u m={mult}
XM2 n2 PD tail VDDPIX sg13_lv_pmos w=8u l=1u m={mult}

* mirror load, output on the ramp side
* 50 nA/um at L 4u is gm/ID 26, below the pair's, so its 3.9 mV um sigma enters at 0.9 of itself
XM3 n2 n2 VSS VSS sg13_lv_nmos w=2u l=4u m={mult}
XM4 n1 n2 VSS VSS sg13_lv_nmos w=2u l=4u m={mult}

* second stage
* the mirror's length at half its width sinks about 60 nA at balance, a little more than XM6
* supplies, so the output rests low with equal inputs
XM5 o2 n1 VSS VSS sg13_lv_nmos w=1u l=4u m={mult}
* 40 nA, two fifths of the 2u/2u cluster diode's 100 nA; at 20 nA the balance ratio of 3
* gave 4.3 mV of systematic offset at fast, which a 4 mV overdrive could not beat
XM6 o2 vbl VDDPIX VDDPIX sg13_lv_pmos w=0.8u l=2u m={mult}
* holds the output low while disabled
XM7 o2 enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}

* output inverter
XMOP outb o2 VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u m={mult}
XMON outb o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
XMOP2 OUT outb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u m={mult}
XMON2 OUT outb VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
.ends comparator

* logarithmic pixel with lock-out
.subckt pixel PD RAMP VBP TBUS VLIFT TESTEN PXRST CMPEN REQ_ROW_N REQ_COL_N ACK_ROW ACK_COL VDDPIX VSS

* comparator
XCMP RAMP PD en lqb out VBP VDDPIX VSS comparator

* fire latch, set by the comparator, cleared by PXRST
* logic is minimum size throughout; the 0.13 um NMOS leaks least (reverse short-channel effect)
XMF1P fq1 PXRST VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMF2P fq fqb fq1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMF1N fq PXRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMF2N fq fqb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMF3P fb1 out VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMF4P fqb fq fb1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMF3N fqb out VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMF4N fqb fq VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* fire state, buffered off the latch
XMF5P fqn fq VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMF5N fqn fq VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* request while fired and not locked
XMR1P rq1 fqn VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMR2P req lq rq1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMR1N req fqn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR2N req lq VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* lock latch, set by both acknowledges while requesting
XML1P lqb ACK_ROW lk1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XML2P lqb ACK_COL lk1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XML3P lqb req lk1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XML4P lk1 lq VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XML1N lqb ACK_ROW lk2 VSS sg13_lv_nmos w=0.15u l=0.13u
XML2N lk2 ACK_COL lk3 VSS sg13_lv_nmos w=0.15u l=0.13u
XML3N lk3 req VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML4N lqb lq VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML5P lq1 PXRST VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XML6P lq lqb lq1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XML5N lq PXRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XML6N lq lqb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* comparator enable while CMPEN and not locked
* a fired comparator stays on until the lock, because cutting it at the fire
* closes a loop through the fire latch that can hold the latch half set
XME1P enb CMPEN VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XME3P enb lqb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XME1N enb CMPEN en1 VSS sg13_lv_nmos w=0.15u l=0.13u
XME3N en1 lqb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XME4P en enb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XME4N en enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* diode short while PXRST or locked
XMS1P sh1 PXRST VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMS2P shb lq sh1 VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMS1N shb PXRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMS2N shb lq VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMS3P sh shb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMS3N sh shb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* test switch enable while TESTEN and not locked
XMT1P tsb TESTEN VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMT2P tsb lqb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMT1N tsb TESTEN ts1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMT2N ts1 lqb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMT3P ts tsb VDDPIX VDDPIX sg13_lv_pmos w=0.15u l=0.13u
XMT3N ts tsb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* diode short T-switch
* 0.5u/0.13u each sinks 10 uA with PD under 0.1 V; off, its middle node sits at VLIFT
* so the PD-side device sees Vgs -0.1 V and almost no Vds at dim light
XMSA PD sh sm VSS sg13_lv_nmos w=0.5u l=0.13u
XMSB sm sh VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSL sm shb VLIFT VSS sg13_lv_nmos w=0.15u l=0.13u

* test T-switch
* 1.5u/0.13u each keeps the drop under 3.7 uA of forward current near 30 mV at slow (Vgs 0.68 V)
XMTA PD ts tm VSS sg13_lv_nmos w=1.5u l=0.13u
XMTB tm ts TBUS VSS sg13_lv_nmos w=1.5u l=0.13u
XMTL tm tsb VLIFT VSS sg13_lv_nmos w=0.15u l=0.13u

* AER pull-downs
* 0.3u/0.13u sinks about 70 uA at slow against the 8 uA pull-up and 2.7 pF of line
XMRR REQ_ROW_N req VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRC1 REQ_COL_N ACK_ROW rc1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMRC2 rc1 req VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pixel

* bias reference

* Close the reference amplifier loop here, so a bench can open it at FORCE and SENSE.
.subckt bias IREF IBPIX VDD VSS
xloop IREF IBPIX VDD VSS force force bias_open
.ends bias

.subckt bias_open IREF IBPIX VDD VSS FORCE SENSE

* set the PTAT current
* The PMOS pair keeps its n-well on VDD, so the resistor drop stays close to Vt ln 8 with no slope factor.
xcore_diode core_gate core_gate VDD VDD sg13_lv_pmos w=20u l=2u m=4            ; deep weak inversion (gm/ID 31, op), 160 um2 of core pair
xcore_wide wide_drain core_gate core_source VDD sg13_lv_pmos w=20u l=2u m=32   ; 8 times the diode, L 2u holds the drop within 0.2% over corners
xcore_resistor VDD core_source VSS rppd w=1u l=927.51u                         ; 240 kOhm, trimmed with the other resistor for a flat IREF R at typical
xcore_shield ptat_gate shield_gate wide_drain VDD sg13_lv_pmos w=20u l=1u      ; holds the wide drain near the diode's Vsd
xcore_cascode core_gate cascode_gate sink_drain VSS sg13_lv_nmos w=1u l=4u     ; gm/ID 19 at L 4u, tt table
xcore_sink sink_drain ptat_gate VSS VSS sg13_lv_nmos w=1u l=60u                ; gm/ID 7, 60 um2 against width and threshold mismatch
xmirror_cascode ptat_gate cascode_gate ptat_foot VSS sg13_lv_nmos w=1u l=4u    ; same density as the output cascodes
xmirror_diode ptat_foot ptat_gate VSS VSS sg13_lv_nmos w=1u l=60u              ; unit of every PTAT copy

* bias the cascodes
xcascode_source cascode_gate core_gate VDD VDD sg13_lv_pmos w=20u l=2u m=4     ; one core current
xcascode_diode cascode_gate cascode_gate VSS VSS sg13_lv_nmos w=0.5u l=70u     ; puts every mirror foot 0.24 to 0.40 V above VSS
xshield_sink shield_gate ptat_gate VSS VSS sg13_lv_nmos w=0.15u l=12u          ; small area, its current is not critical
xshield_diode shield_gate shield_gate VDD VDD sg13_lv_pmos w=0.5u l=20u        ; strong inversion, Vsg near 0.7 V

* kick the core out of its zero-current state
* Keep the pull-up at L 40u. A longer one leaks more through its gate than its channel conducts at low VDD and drives START below VSS.
xstart_pullup start VSS VDD VDD sg13_lv_pmos w=0.15u l=40u                     ; 80 to 230 nA, the measured residual current
xstart_sense start ptat_gate VSS VSS sg13_lv_nmos w=0.6u l=15u                 ; outruns the pull-up above about 40% of the core current
xstart_kick core_gate start kick_stack VSS sg13_lv_nmos w=0.15u l=0.13u        ; short channel for the highest threshold
xstart_kick_foot kick_stack start VSS VSS sg13_lv_nmos w=0.15u l=0.13u         ; stacked to cut the leakage at fast, 70 C
xstart_shield shield_gate start shield_stack VSS sg13_lv_nmos w=0.15u l=0.13u  ; opens the shield, whose bias needs the core running
xstart_shield_foot shield_stack start VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* make the emitter-base voltage
xemitter_source emitter core_gate VDD VDD sg13_lv_pmos w=20u l=2u m=4          ; one core current
xpnp VSS VSS emitter pnpMPA a=4p p=8u m=4                                      ; 16 um2 keeps VEB below 0.70 V at slow, 0 C

* force it across the resistor
xamp_tail tail ptat_gate VSS VSS sg13_lv_nmos w=0.25u l=10u                    ; about 0.3 uA, precision not needed
xamp_minus load_gate SENSE tail VSS sg13_lv_nmos w=1u l=20u                    ; 20 um2 for about 1 mV offset, gm/ID 13
xamp_plus force_gate emitter tail VSS sg13_lv_nmos w=1u l=20u
xamp_diode load_gate load_gate VDD VDD sg13_lv_pmos w=0.9u l=10u               ; Vsg matches the forcing PMOS, so the pair drains match
xamp_mirror force_gate load_gate VDD VDD sg13_lv_pmos w=0.9u l=10u
xcompensation FORCE force_gate cap_cmim w=20u l=20u                            ; 0.6 pF Miller, phase margin 67 to 75 deg
xforce FORCE force_gate VDD VDD sg13_lv_pmos w=4u l=10u m=4                    ; twice the copied current keeps the resistor small, four units keep the pair out of triode at 1.08 V
xforce_resistor FORCE VSS VSS rppd w=0.5u l=591.97u                            ; 304 kOhm, narrow to push its pole above the loop
xctat_source ctat_gate force_gate VDD VDD sg13_lv_pmos w=4u l=10u m=2          ; half the forced current
xctat_cascode ctat_gate cascode_gate ctat_foot VSS sg13_lv_nmos w=1u l=4u m=5
xctat_diode_1 ctat_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u              ; five separate units, each with its own mismatch draw
xctat_diode_2 ctat_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xctat_diode_3 ctat_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xctat_diode_4 ctat_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xctat_diode_5 ctat_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u

* sum the ramp reference
xref_cascode IREF cascode_gate ref_foot VSS sg13_lv_nmos w=1u l=4u m=9         ; keeps 0.17 V or more across it at slow on the bench load
xref_ptat_1 ref_foot ptat_gate VSS VSS sg13_lv_nmos w=1u l=60u                 ; four PTAT units, 0.9 uA
xref_ptat_2 ref_foot ptat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xref_ptat_3 ref_foot ptat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xref_ptat_4 ref_foot ptat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xref_ctat_1 ref_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u                 ; five CTAT units, 1.1 uA
xref_ctat_2 ref_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xref_ctat_3 ref_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xref_ctat_4 ref_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u
xref_ctat_5 ref_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=60u

* copy the pixel bias
* Take IBPIX from the CTAT side alone. It then rises in the cold, where the slow corner's comparators need it.
xpix_cascode IBPIX cascode_gate pix_foot VSS sg13_lv_nmos w=0.5u l=4u
xpix_ctat pix_foot ctat_gate VSS VSS sg13_lv_nmos w=1u l=140u                  ; 100 nA at typical

* estimated wire loads, until the block is drawn
* Each cap is about 0.1 fF per um of the net's expected route. IREF and IBPIX carry half of the
* route to the ramp DAC and to the cluster.
cw_iref IREF VSS 10f
cw_ibpix IBPIX VSS 10f
cw_force FORCE VSS 2f
cw_sense SENSE VSS 2f
cw_core_gate core_gate VSS 20f
cw_wide_drain wide_drain VSS 2f
cw_core_source core_source VSS 5f
cw_ptat_gate ptat_gate VSS 15f
cw_shield_gate shield_gate VSS 3f
cw_cascode_gate cascode_gate VSS 10f
cw_sink_drain sink_drain VSS 1f
cw_ptat_foot ptat_foot VSS 1f
cw_start start VSS 3f
cw_kick_stack kick_stack VSS 0.5f
cw_shield_stack shield_stack VSS 0.5f
cw_emitter emitter VSS 3f
cw_tail tail VSS 1f
cw_load_gate load_gate VSS 1.5f
cw_force_gate force_gate VSS 4f
cw_ctat_gate ctat_gate VSS 10f
cw_ctat_foot ctat_foot VSS 2f
cw_ref_foot ref_foot VSS 2f
cw_pix_foot pix_foot VSS 0.5f

.ends bias_open

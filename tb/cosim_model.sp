* readout controller model for d_cosim
* signoff puts the project's root in for ROOT in decks and their includes only,
* never in cell files, so the model line lives here
.model readout_ctrl_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"] delay=200p)

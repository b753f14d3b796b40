Controller co-simulation: bit order and the compiled file's path
================================================================

The first wrapper cell listed the d_cosim input nodes from ``din[0]`` up, and the
controller saw its clock on the last request input. d_cosim maps the first node
of each list to the highest bit of the wrapper's vector, so the cell now lists
``din[14]`` down to ``din[0]``.

The first cell also named the compiled controller as ``$ROOT/build/rtl/...``.
signoff puts the project's root in for ``$ROOT`` in a deck and the files that
the deck includes, never in a cell file, and ngspice lowercases ``sim_args``
paths. The ``.model`` line now lives in ``tb/cosim_model.sp``, which benches
include, and the test-mode bench links the compiled file into its run folder
under a lowercase name.

A deck with both ``.tran`` and ``run`` in ``.control`` ran twice, and the second
run failed because the Icarus simulation can't be restarted. Benches that carry
the controller run exactly one analysis.

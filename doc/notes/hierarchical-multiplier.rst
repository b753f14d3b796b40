Array load on a hierarchical multiplier
=======================================

The first array load put 31 clusters on the ramp with ``m=31`` on the cluster
instance, and before that 124 comparators with ``m=124``. ngspice here passes
``m`` to a subcircuit only as an ordinary parameter: a subcircuit with no
parameters stops the run ("0 formal but 1 actual params"), and one with
parameters takes the instance once. The kit's MOS subcircuits declare ``m``
themselves, so only they multiply.

Fix: the comparator takes a ``mult`` parameter that it hands to the ``m`` of
each device, and the array load instantiates one comparator with
``mult=124``.

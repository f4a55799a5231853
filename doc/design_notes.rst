Design notes
============

Each design failure met while building the converter, with its cause and the fix taken.

Integration
-----------

Operating point of the switched-capacitor benches
   Cause: the logic's outputs stay low at the operating point, because the co-simulated model sees
   no clock edge before the transient, so every switch is open and the top plates, sum nodes and
   CMFB capacitors have no DC path. ngspice stopped with "timestep too small" in the transient
   operating point. Fix: ``rshunt=1e12`` in the sign-off options, 1 Tohm from every node to ground,
   which leaks 0.6 pA and moves a 0.5 pF node by about 0.1 uV in a conversion.

Wrong conversion read in the stage-1 benches
   Cause: the residue was read at the n-th falling edge of sample2, and the bridge's first move
   from its unknown level at time 0 counts as an edge. Fix: each conversion's edge is searched
   from its tick 12, which also tolerates a conversion that starts one tick late.

Slow stage-1 benches
   Cause: a transient step of 50 ps capped the time step, 125 points a tick. Fix: a 0.5 ns step;
   the time step then follows the truncation error, 40% fewer points.

Bias generator
--------------

Start-up without the start-up device at tt
   Cause: with the start-up device removed, leakage of the off PMOS mirror still starts the core
   from its zero-current state within about 5 us at tt and 0.4 us at ff_hot. At ss_cold it stays
   at zero current, so the planted fault is caught there (bias_ua near 0) and at tt by the start-up
   time. Fix: none needed in the design; the fault's row is bias_started, judged at every corner.

Core current above target
   Cause: a first 12 kohm source resistor gave 7.8 uA a branch at tt, not 5 uA. Fix: rppd of
   27.5 um, 15 kohm, which gives 5.9 uA a branch (11.8 uA at the op-amp output at speed 1).

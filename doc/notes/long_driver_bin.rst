Stalled transient with L = 20 drivers at ss
===========================================

The first slow output drivers of the release timer stacked two nfet_01v8 of W = 0.42, L = 20 in
series. At ss_cold the operating point failed on a singular matrix at the node between the two off
devices. Single devices of L = 20 passed the operating point, but the transient then stopped at the
release with a timestep of 1e-19 s at ss_cold and at ss, 0 C, 1.98 V ("trouble with node runb").
The kit's continuous models bin L only up to 20.2 um, so L = 40 is refused as well. Drivers of
W = 0.42, L = 15 run at every corner and crossing, and the edge time is set by the 1 pF loads.

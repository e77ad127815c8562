Well diode stand-ins on the follower
====================================

Kit diode models for the follower's isolated p-well (parasitic pw2dn, anode TF, cathode VDD) and
its deep n-well (ps2dn, anode VSS) were tried as stand-ins for the layout. With them VC at 10 nA
rose by 0.1 V at tt while TF stayed within 1 mV, so the follower's Vgs moved, and the top margin
fell from 0.351 to 0.256 V. The cause was not found (ngspice warned that the diodes' IKR was too
small and disabled it), and the stand-ins were left out. The junctions come back with the
extracted layout, and the top margin at fs, 70 C and 1.98 V must be checked on it.

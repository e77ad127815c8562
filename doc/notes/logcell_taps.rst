Log cell tap rings
==================

The first drawn log cell had one p+ ring around all four slices and one n-tap ring around the log
pair and the loads, both from the kit's guard-ring procedure with contacts and m1 on every side.
Magic's full rules and the KLayout deck found two faults in it. The m1 and mcon strips of two sides
met at each corner, which left mcon closer than 0.19 um and slivers of m1 under 0.14 um wide. The
centre of each ring was also too far from its taps: 99 pfet diffusion points were more than 15 um
from an n tap (LU.3) and 20 nfet points more than 15 um from a p tap (LU.2).

Each slice now has a ring of its own, the pfets have a tap line under the pair and one under every
two load rows, and neighbouring rings share a side. The rings carry li only, and m1 with mcon is
added on the vertical sides alone, inset 0.4 um from the ends, where the supply buses take their
vias. Both decks then found no error.

Pin voltage in the wide deck
============================

The first wide deck wrote the IIN pin voltage as v(iin) after ``let iin = ...`` had made a vector
of that name for the input current, and the column held the input current, 1 nA at the first
point, in place of the pin's 1.09 V. ngspice read the vector in place of the node. The pin voltage
is now taken before the vector is made.

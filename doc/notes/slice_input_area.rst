Slice input area and the loop margin
====================================

With the self-cascode MK at W = 12, L = 4 and the input MI at W = 5, L = 20 (100 um2), the phase
margin of the antilog loop at Iout = 10 nA was 39 degrees at tt, 44 at ss_cold and 35 at ff_hot,
with the crossover near 18 kHz. A follower at 400 nA gained only 0.4 degrees, so the follower's
source pole was not the cause. The pole that costs the margin is FB, the antilog SB, whose
conductance is that of MB at 10 nA and whose capacitance is mostly the gates of the four B-side
inputs and self-cascodes. MI was cut to W = 2.5, L = 10 (25 um2, the same W/L) and MK to W = 6,
L = 2, and the margin at 10 nA rose to 53 to 60 degrees at every corner run. The balance row stays
within 1.6 dB (3 sigma) with the smaller inputs. A larger Cc (7.2 pF) also restored 50 degrees at
tt, but lowered the crossover to 14 kHz and was not kept.

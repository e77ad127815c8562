Self-cascode width and the OTA floor
====================================

Narrowing the self-cascode devices XMK#A and XMK#B from W/L = 200 to W/L = 20 (W = 10 um,
L = 0.5 um) was tried to lower the OTA's output floor at sf, 0 C and 1.62 V. The node sc1a fell by
only 66 mV at 1 uA, while the output conductance of the slices rose and the alpha 1 error at 1 uA
went from -0.35 to -1.54 dB at tt (-3.52 dB at sf_cold). With a width ratio near 5 the input
device no longer holds its drain in saturation, so the pair acts as one long device. The
self-cascodes were kept at W/L = 200, and the floor has to be lowered from the gate bias side.

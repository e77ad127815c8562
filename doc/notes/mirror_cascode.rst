Mirror drains at 1 uA
=====================

The first cut put VCP 0.54 V under VDD, with W/L = 2.5 mirrors and W/L = 10 cascodes. At 1 uA
the input and output mirrors had 60 to 70 mV across them and lost 6 to 7 %, which bent the transfer
curve by 0.5 dB at the top. The mirrors were widened to W/L = 5 (pfet_01v8) and the cascodes to
W/L = 40 (pfet_01v8_lvt, weak inversion up to 1 uA), and the VCP diode was made a pfet_01v8_lvt
of W/L = 0.42/3, which leaves about 0.2 V across the mirrors at 1 uA at every corner.

Release at power-up with EN already high
========================================

With VDD ramping from 0 to 1.8 V in 10 us and EN tied high, the output was released into the
loop's start-up. The release timer's capacitor TMR starts at VSS and its precharge switch MPR
conducts only while ON is low, so the detector inverter read an expired delay and the latch set as
soon as the logic had supply. The bias then came up behind an open output switch, and the antilog
OTA slewed VC down exactly as at an unmuted wake-up. The powerup bench on the landed netlists
(tt, schematic leaves with the log cell extracted) reads peaks of 23 to 27 uA, +28.7 to +67.7 dB
over the final value, 29 to 33 us into its six 10 us ramps, and 1.7 to 3.1 uA, +9.9 to +47.3 dB,
with VDD near 1.15 V on its six 1 ms ramps. Tying TMR to VDD would not have been enough, because
the latch is bistable while ONB is low and can come up released on its own.

The fix is a supply detector, seslog_por, that clears the latch and precharges TMR until VDD
exceeds NG plus the source-gate voltage of a pfet_01v8 at 12.5 nA. Its current comes from two
12.5 nA sinks on NG, one of them through a local pfet mirror, so the detector holds by default
while the bias is still dead and draws leakage only in power-down. It releases at 1.33 V at tt,
1.44 V at ss_cold and 1.17 V at ff_hot (block bench por), and the timer then runs its full delay,
so a 1 ms ramp releases the output at 1.31 to 1.61 V, where the signal path is within 1.6 dB of its
final value and only moves towards it. After the mend the worst peaks are +1.51 dB at tt, +1.58 dB
at ss_cold and +2.46 dB at ff_hot, and the output is within 1 dB of the law 120 to 130 us after
the end of a 10 us ramp (powerup bench, schematic leaves with the log cell extracted).

Three faults of the first tries are worth keeping:

- The detector's mirror first used bias-tree pfet units (W = 4, L = 8). Their gate area on a
  12.5 nA diode held PORB low until 52 us into a 10 us ramp at tt, and the output's release moved
  out by as much (scratch run, still from the 1.8 V operating point of the next item). Units of
  W = 1, L = 4 release PORB at 37 us (powerup bench).
- ngspice takes a source's DC value for the operating point, not the value of its PWL at time 0.
  A ramp written only as a PWL therefore started from a circuit powered at 1.8 V. The bench sets
  the DC values of VDD and the reference supply to 0 as well.
- A plain nfet mirror as the host sink (W = 8, L = 2) copied 10 nA with +0.9 dB of error at a pin
  voltage of 0.9 V, and +0.26 dB even at L = 20, which made the final values at 10 nA miss the
  law by more than 1 dB. The host is now a cascoded mirror whose drains are held at 0.15 V by a
  replica bias, within 0.03 dB from 0.3 to 1.3 V on the pin at every corner.

The powerup bench holds twelve records, six of them 1.3 ms long at steps of at most 0.1 us. One
sign-off run, made while a second one loaded the machine, stopped it at tt after the default
30 minutes. The bench now may take 60 minutes.

* ==============================================================================
* seslog.spice  Seslog power-law compressor, top level
* ==============================================================================

.subckt seslog VDD VSS IIN IREF IOUT EN ASEL1 ASEL0

* control decode
xctrl     VDD VSS EN ASEL1 ASEL0 ON ONB U1 U2                          seslog_ctrl

* bias tree
xbias     VDD VSS IREF VG VCP IX IW TL1 TL2 TL3 TL4 TA1 TA2 TA3 TA4
+         ON ONB U1 U2                                                 seslog_bias

* input mirror into the log cell
xin       VDD VSS IIN SAL VCP ON                                       seslog_inmirror

* log and antilog cells, OTA outputs summed on VC
xlog      VDD VSS VG SAL IX VC TL1 TL2 TL3 TL4                         seslog_logcell
xantilog  VDD VSS VG IW FB VC TA1 TA2 TA3 TA4                          seslog_logcell

* output stage and loop compensation
xout      VDD VC FB IOUT VCP ON                                        seslog_outstage

.ends seslog

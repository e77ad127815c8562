* ==============================================================================
* seslog.spice  Seslog power-law compressor, top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Core, with the OTA side (VCO) and the output-stage side (VCS) of VC apart
* ------------------------------------------------------------------------------
.subckt seslog_core VDD VSS IIN IREF IOUT EN ASEL1 ASEL0 VCO VCS

* control decode
xctrl     VDD VSS EN ASEL1 ASEL0 ON ONB U1 U2                          seslog_ctrl

* bias tree
xbias     VDD VSS IREF VG VCP IX IW TL1 TL2 TL3 TL4 TA1 TA2 TA3 TA4
+         TF TT NG ON ONB U1 U2                                        seslog_bias

* input mirror into the log cell
xin       VDD VSS IIN SAL VCP ON ONB                                   seslog_inmirror

* log and antilog cells, OTA outputs summed on VCO
xlog      VDD VSS VG SAL IX VCO TL1 TL2 TL3 TL4                        seslog_logcell
xantilog  VDD VSS VG IW FB VCO TA1 TA2 TA3 TA4                         seslog_logcell

* output stage and loop compensation
xout      VDD VSS VCS FB IOUT VCP TF ON RUNB RUN HOLD HOLDB            seslog_outstage

* release of the output after wake-up or power-up
xpor      VDD VSS NG ONB POR PORB                                      seslog_por
xstart    VDD VSS TT NG ON ONB POR PORB RUN RUNB                       seslog_start

* hold of the output through a change of alpha
xhold     VDD VSS ASEL1 ASEL0 NG RUNB HOLD HOLDB                       seslog_hold

.ends seslog_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
.subckt seslog VDD VSS IIN IREF IOUT EN ASEL1 ASEL0
xcore     VDD VSS IIN IREF IOUT EN ASEL1 ASEL0 VC VC                   seslog_core
.ends seslog

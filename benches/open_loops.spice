* the top level's wiring with the common-mode loop (FB to VCMX), the VB loop (VBD to VBR), the
* local loop of the VCMX follower (SHUNT to FB), the main cell's flipped-follower loop (HM to GM)
* and the bias's z loop (ZSHUNT to Z) brought out
.subckt speedbalun_open VDD VSS IN REF VCM OUTP OUTN FB VCMX VBD VBR SHUNT GM HM Z ZSHUNT PD
xbias VDD VSS REF NB PB NC VBD VBR PO VDDF PD VDDM Z ZSHUNT sb_bias
xcore VDD VSS IN REF VBD NB NC PB LP LN GM HM VDDF VDDM sb_core
xload VDD VSS LP LN OUTP OUTN VCM NB PB VCMX FB SHUNT PD sb_load
xbufp VDD VSS LP OUTP NB PO sb_buf
xbufn VDD VSS LN OUTN NB PO sb_buf
xref IN REF VSS sb_ref
CLP LP VSS 20f
CLN LN VSS 20f
COUTP OUTP VSS 15f
COUTN OUTN VSS 15f
CVCMX VCMX VSS 15f
CVB VBD VSS 30f
CNB NB VSS 40f
CPB PB VSS 40f
CNC NC VSS 30f
CVDDM VDDM VSS 30f
.ends speedbalun_open

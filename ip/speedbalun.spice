.include sb_bias.spice
.include sb_core.spice
.include sb_load.spice
.include sb_buf.spice
.include sb_ref.spice
.subckt speedbalun VDD VSS IN REF VCM OUTP OUTN PD

xbias VDD VSS REF NB PB NC VB VB PO VDDF PD VDDM Z Z sb_bias
xcore VDD VSS IN REF VB NB NC PB LP LN GM GM VDDF VDDM sb_core
xload VDD VSS LP LN OUTP OUTN VCM NB PB VCMX VCMX VCMX PD sb_load
xbufp VDD VSS LP OUTP NB PO sb_buf
xbufn VDD VSS LN OUTN NB PO sb_buf
xref IN REF VSS sb_ref

* wire estimates, about 0.1 fF per um
CLP LP VSS 20f
CLN LN VSS 20f
COUTP OUTP VSS 15f
COUTN OUTN VSS 15f
CVCMX VCMX VSS 15f
CVB VB VSS 30f
CNB NB VSS 40f
CPB PB VSS 40f
CPO PO VSS 20f
CNC NC VSS 30f
* the mirrors' supply from the header
CVDDM VDDM VSS 30f
.ends speedbalun

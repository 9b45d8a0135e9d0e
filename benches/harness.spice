* reference pins, source resistance and the filter input on each output
* REF is driven unless the configuration sets reference_open; then the source sits behind 1e15 ohm and REF follows IN through sb_ref
* ngspice's .if would serve, but with it the kit's model files no longer read their parameters
VREF REFD 0 {vref}
RREF REFD REF {1m + reference_open*1e15} noisy=0
* the operating point starts REF at IN's level: where gmin and source stepping fail, ngspice's transient op
* stops before sb_ref's 16 us low-pass settles, and gives REF some 0.2 V low with the cells starved
.nodeset v(ref)={vref}
VCM VCM 0 {vcm}
* noisy=0 so that .noise leaves out the source, as the noise row asks
RSOURCE INS IN 1k noisy=0
CLOADP OUTP 0 0.5p
RLOADP OUTP 0 20k
CLOADN OUTN 0 0.5p
RLOADN OUTN 0 20k
* a copy of the main cell's bottom resistor pair at a known current, so a bench can read that cell's current
* from the drop across its own pair, which the extracted core keeps as a net
IREFB 0 NREFB 200u
XREFB1 NREFB 0 0 sky130_fd_pr__res_high_po w=5.73 l=17.44
XREFB2 NREFB 0 0 sky130_fd_pr__res_high_po w=5.73 l=17.44
* PD from a kit inverter on a supply of its own, so that it has real edges and its current is not the converter's
* each bench drives the inverter's input PDIN, high for PD low
VDRIVE DRIVE 0 {vdd}
XPDP PD PDIN DRIVE DRIVE sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN PD PDIN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

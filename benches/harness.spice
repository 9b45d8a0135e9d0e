* reference pins, source resistance and the filter input on each output
VREF REF 0 {vref}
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

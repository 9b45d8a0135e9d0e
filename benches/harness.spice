* reference pins, source resistance and the filter input on each output
VREF REF 0 {vref}
VCM VCM 0 {vcm}
* noisy=0 so that .noise leaves out the source, as the noise row asks
RSOURCE INS IN 1k noisy=0
CLOADP OUTP 0 0.5p
RLOADP OUTP 0 20k
CLOADN OUTN 0 0.5p
RLOADN OUTN 0 20k

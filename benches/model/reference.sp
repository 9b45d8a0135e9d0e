model block: sb_ref twice, REF held at 0 V for its resistance and left open for its capacitance
.include header.spice
.include cells.spice

VIN IN 0 {vref} ac 1
XHELD IN HELD 0 sb_ref
VHOLD HELD 0 0
XOPEN IN OPEN 0 sb_ref

.control
set num_threads=1
op
let reference_ohm = v(in)/abs(i(vhold))
echo "reference_ohm = $&reference_ohm"
* open REF: 1/H - 1 = s R C, read at 10 kHz, near the corner
ac lin 1 10k 10k
let reference_time = imag(1/v(open) - 1)/(2*pi*10e3)
echo "reference_time = $&reference_time"
.endc
.end

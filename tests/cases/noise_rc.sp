* RC node for the noise bench's known answer
* A resistor charges a capacitor from a pulse with sharp edges. The resistor's 4kT/R gives the node kT/C
* at every threshold crossing, so the crossing's sigma is sqrt(kT/C) over the slope there.
Vstep src 0 PULSE(0 {vdd} $first 1p 1p $width $period)
R1 src n $resistance
C1 n 0 $capacitance

$kicks

.tran 0.1p $stop 0 0.5p
.control
run
wrdata waves.txt $probes
echo "run ended"
.endc

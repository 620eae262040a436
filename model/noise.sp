limnand model, comparator input-stage noise

.include "model.inc"

* ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* comparator's noise is estimated from .noise at one point of the race, over the race's
* bandwidth 1 / (2 race) from the timing deck, which the sweep ends on.
.csparam low_hz={low_hz}
.csparam high_hz={high_hz}

* KLU breaks .noise, so this deck overrides the header's solver.
.option sparse

* SENSE OPERATING POINT
* SAE is high and both inputs sit at the reference level. Each NAND output is held at
* half VDD, where the drive gates switch, through a noiseless 1 ohm, so the voltage across
* it is the output current of the race in ohms.
VDD vdd 0 {vdd}
VSAE sae 0 {vdd}
VINP inp 0 DC {ratio*vdd} AC 1
VINM inm 0 DC {ratio*vdd}
XSTAGE inp inm sae down_p down_m vdd 0 limnand_model_input
VHOLD hold 0 {0.5*vdd}
RSENSEP down_p hold 1 noisy=0
RSENSEM down_m hold 1 noisy=0

.control
ac lin 1 $&low_hz $&low_hz
let gain_low = abs(v(down_p) - v(down_m))
print gain_low
noise v(down_p, down_m) vinp dec 20 $&low_hz $&high_hz
setplot noise2
let output_noise = onoise_total
print output_noise
.endc

.end

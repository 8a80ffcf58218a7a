* ==================================================================================================
* tone_cell.spice
* Stand-in npath_mixer that drives a sine current into RF
* ==================================================================================================
* The current flows from VSS into RF, so the bench's own 300 ohm resistor turns it into the tone
* that the leak bench reads. The other pins are tied to VSS through 1 Gohm to give them a DC path.
.param tone_amp_a = 258.2n
.param tone_hz    = 433meg

.subckt npath_mixer RF BBP BBN LOP LON PD VDD VSS
Itone  VSS  RF   sin(0 {tone_amp_a} {tone_hz})
Rbbp   BBP  VSS  1g
Rbbn   BBN  VSS  1g
.ends npath_mixer

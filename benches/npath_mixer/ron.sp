ron: on-resistance of each switch of npath_mixer, RF to its baseband node, through its LO chain
* ==================================================================================================
* ron.sp
* Switch on-resistance through the LO chains
* ==================================================================================================
* The LO inputs are DC-coupled, so static levels select a switch through its own chain: LOP high
* and LON low turn on the RF to BBP switch (block xp), and the opposite levels the RF to BBN switch
* (block xn). The node under test is held at 0 V, and RF carries the test current about 0 V. The
* second operating point reverses the current with isign, and R is the change of V(RF) over
* 2 istep, so V(RF) rises with the current into RF for a positive R. Each block reads one switch,
* so under mismatch the two figures are those of two blocks.
.param istep = 10u
.param isign = 1
.csparam istep = {istep}

* Sources ------------------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vhi    hi     0  {vdd}
Vpd    pd     0  0

* Blocks -------------------------------------------------------------------------------------------
*      RF     BBP    BBN    LOP  LON  PD  VDD  VSS
Xp     rfp    bbpp   bbnp   hi   0    pd  vdd  0    npath_mixer
Ip     0      rfp    dc {isign * istep}
Vbbp   bbpp   0      0

Xn     rfn    bbpn   bbnn   0    hi   pd  vdd  0    npath_mixer
In     0      rfn    dc {isign * istep}
Vbbn   bbnn   0      0

* Measurement --------------------------------------------------------------------------------------
.save v(rfp) v(rfn)
.control
let di = 2 * istep
op
alterparam isign = -1
reset
op
let ron_bbp_ohm = (op1.v(rfp) - op2.v(rfp)) / di
let ron_bbn_ohm = (op1.v(rfn) - op2.v(rfn)) / di
let ron_ohm     = (ron_bbp_ohm gt ron_bbn_ohm) * ron_bbp_ohm + (ron_bbp_ohm le ron_bbn_ohm) * ron_bbn_ohm
print ron_bbp_ohm ron_bbn_ohm ron_ohm
.endc
.end

ideal two-path mixer: baseband tones against the sizing equations
* ==================================================================================================
* ideal_twopath.sp
* Ideal two-path mixer for the sizing model
* ==================================================================================================
* Overlap is the time per LO cycle for which both switches conduct, counted between edge midpoints
* and split evenly between the two transitions. A negative overlap is a gap. R_IF is left out when
* rif is 0, and C_d when cd is 0. The tones sit at f_LO + f1 .. f8, each a whole number of cycles in
* the record.

* Parameters ---------------------------------------------------------------------------------------
.param rs       = 297.07
.param rsw      = 55.849
.param cg       = 75p
.param cd       = 0
.param rif      = 0
.param overlap  = -4p
.param amp      = 10m
.param flo      = 433meg
.param tedge    = 1p
.param tsettle  = 0.5u
.param trecord  = 2u
.param f1       = 0.5meg
.param f2       = 1meg
.param f3       = 1.5meg
.param f4       = 2meg
.param f5       = 3meg
.param f6       = 4meg
.param f7       = 6meg
.param f8       = 10meg

.param tlo      = {1 / flo}
.param width    = {tlo / 2 + overlap / 2 - tedge}
.param tstep    = {tlo / 50}
.param tmax     = {tlo / 100}

* Source -------------------------------------------------------------------------------------------
Vtone1  emf  n1   SIN(0 {amp} {flo + f1})
Vtone2  n1   n2   SIN(0 {amp} {flo + f2})
Vtone3  n2   n3   SIN(0 {amp} {flo + f3})
Vtone4  n3   n4   SIN(0 {amp} {flo + f4})
Vtone5  n4   n5   SIN(0 {amp} {flo + f5})
Vtone6  n5   n6   SIN(0 {amp} {flo + f6})
Vtone7  n6   n7   SIN(0 {amp} {flo + f7})
Vtone8  n7   0    SIN(0 {amp} {flo + f8})
Rs      emf  rf   {rs}

* Switches and drive -------------------------------------------------------------------------------
Sp      rf   bbp  lop  0  ideal
Sn      rf   bbn  lon  0  ideal
Vlop    lop  0    PULSE(0 1 0         {tedge} {tedge} {width} {tlo})
Vlon    lon  0    PULSE(0 1 {tlo / 2} {tedge} {tedge} {width} {tlo})
.model  ideal sw (vt=0.5 vh=0 ron={rsw} roff=1e12)

* Banks --------------------------------------------------------------------------------------------
Cgp     bbp  0    {cg}
Cgn     bbn  0    {cg}
.if (cd > 0)
Cd      bbp  bbn  {cd}
.endif
.if (rif > 0)
Rifp    bbp  0    {rif}
Rifn    bbn  0    {rif}
.endif

* Analysis -----------------------------------------------------------------------------------------
* The step is held to T_LO/100 with trapezoidal integration. At T_LO/50 the gain reads 0.01 dB low
* with trap and 0.045 dB low with gear, against a run at T_LO/400.
.options method=trap reltol=1e-4
.save v(bbp) v(bbn)
.tran {tstep} {tsettle + trecord} {tsettle} {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vbb = v(bbp) - v(bbn)
linearize vbb
wrdata vbb.txt vbb
.endc

.end

# Benches

ngspice decks with `.control` scripts and their post-processing, one folder a bench. Each prints
`name = number` in its row's unit. The figures are defined in the buswell architecture, section 4;
this file states the definitions that the reviews changed.

## ron

`ron_ohm` of the npath_mixer: the on-resistance from `RF` to a baseband node through one switch,
the worse of the two switches, with PD low.

- DC-coupled LO inputs: the DC definition of the buswell architecture, section 4, stands. Each
  switch in turn is turned on by static levels on `LOP` and `LON` through its own buffer chain;
  RF and that baseband node sit at 0 V DC; R = dV/dI for a +-10 uA step between them.
- AC-coupled, self-biased LO inputs: the DC definition cannot select a switch, since at DC each
  input stage rests at its own trip point whatever the LO pins do (the second review of the plan,
  case 2). ron is taken with the LO running as in the `tran` bench (sines about VDD/2): both
  baseband nodes are held at 0 V, RF is driven by a current of +10 uA and then -10 uA about 0 V,
  and V(RF) is read while the gate of the switch under test stands at its settled high level
  (past its rising edge and before its falling edge, the other gate low), over whole LO cycles
  once the step has settled. R = (V(RF) at +10 uA - V(RF) at -10 uA) / 20 uA, for each switch
  in turn from its own gate's high phases; the difference of the two runs removes the LO
  feedthrough that both share.

Either way the figure is a small-signal resistance with RF and baseband at 0 V, the block's
operating point (the buswell architecture, section 2).

## wake

`wake_us`: the deck holds the block in power-down with the LO running until its state is steady,
lets PD fall at t0 with the 500 kHz tone present throughout, and writes V(BBP)-V(BBN) on a
linearized grid from at least one IF period before t0 to the end of the run. `wake/estimate.py` reads it:
the IF amplitude by a single-bin DFT over one IF period, each estimate timed at the end of its
window, against the settled IF amplitude of the `tran` bench at the same corner and tone level;
wake = the last window end after t0 outside +-1 dB of it, minus t0. The run fails, never passes,
when power-down is not 20 dB below that amplitude (the design review, finding R12) or when the
last window is not within 0.5 dB of it (the second review of the plan, case 1).

    python benches/wake/estimate.py RECORD --t0 T0 --f-if 500e3 --final A_TRAN

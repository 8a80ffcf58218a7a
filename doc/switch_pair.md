# switch_pair

## 1. Description

The switch pair is the commutating switch of the two-path mixer. It contains two sg13_lv_nmos
switches that share COM, drawn as one finger array inside a ptap guard ring. Switch A is device M1
(OUT1, G1) and switch B is device M2 (OUT2, G2). The fingers of the two switches are interleaved in
the pattern A B B A A B B A, which gives both switches the same centroid and the same neighbours.

## 2. Placement and routing

The source and drain strips alternate between an output and COM. Strip 0 is OUT1, and each output
strip belongs to the switch of the two fingers beside it. The two edge strips serve one finger
each and carry half the contacts and Via1 of an inner strip, so every finger sees the same strip
resistance.

The routing is a mirror image about the horizontal centre line of the array. The fingers of
switch A run down to a GatPoly bar under a Metal1 bus, and those of switch B run up to a second
bar. OUT1 strips rise on Metal2 to a bus above the ring and OUT2 strips fall to a bus below it.
COM strips stack Via1 and Via2 to a Metal3 bus over the active area. Each pin is labelled at the
centre of its bus, where the fingers of both switches, having one centroid, drop the same voltage
along the bus.

With `ring` set to false, only the bottom side of the ring is drawn. This tie bar ties B to the
substrate but is not a ring, and it is meant for a pair placed inside a ring of the block. A cell
drawn this way fails the ring check (`make ring-check`) when it stands alone.

## 3. Parameters

The parameters are the fields of `SwitchPair` and are listed in the table below. Every length must
lie on the kit's 5 nm grid. A value of the wrong type, out of bounds or off the grid raises
`ParamError` before anything is drawn.

| Parameter  | Type | Default | Min  | Max  | Unit | Description                 |
|------------|------|---------|------|------|------|-----------------------------|
| `fingers`  | int  | 4       | 2    | 16   |      | fingers per switch, even    |
| `finger_w` | real | 5.0     | 0.75 | 10.0 | um   | width of one finger         |
| `length`   | real | 0.13    | 0.13 | 1.0  | um   | gate length                 |
| `ring`     | bool | true    |      |      |      | full ring or bottom tie bar |
| `ring_w`   | real | 0.5     | 0.3  | 2.0  | um   | width of the guard ring     |

The width of one switch is `fingers` x `finger_w`, 20 um at the defaults. The largest finger width
and the shortest length are the kit's sg13_lv_nmos limits (nmos_maxW and nmos_minL). The fingers
must be even so that the pattern closes on itself, and a finger must be wide enough for two
contacts and two Via1 on a strip, because an edge strip takes exactly half of them.

## 4. Pins

The pins are listed below in the order shared by the `.subckt` line, the LEF macro and the GDS
labels.

| No. | Pin  | Layer  | LEF use | Description                            |
|-----|------|--------|---------|----------------------------------------|
| 1   | COM  | Metal3 | SIGNAL  | common node of both switches           |
| 2   | OUT1 | Metal2 | SIGNAL  | output of switch A, bus above the ring |
| 3   | OUT2 | Metal2 | SIGNAL  | output of switch B, bus below the ring |
| 4   | G1   | Metal1 | SIGNAL  | gate of switch A, bar below the array  |
| 5   | G2   | Metal1 | SIGNAL  | gate of switch B, bar above the array  |
| 6   | B    | Metal1 | GROUND  | body, the bottom side of the ptap ring |

## 5. Built cells

The library builds and signs off the three cells in the table below.

| Cell              | `fingers` | `finger_w` | `length` | `ring_w` |
|-------------------|-----------|------------|----------|----------|
| `switch_pair_min` | 2         | 0.75 um    | 0.13 um  | 0.3 um   |
| `switch_pair_typ` | 4         | 5.0 um     | 0.13 um  | 0.5 um   |
| `switch_pair_max` | 16        | 10.0 um    | 1.0 um   | 2.0 um   |

## 6. On-resistance bench

The testbench `benches/switch_pair/ron_pair.sp` measures both switches of each built cell from two
DC operating points. COM is held at 0 V, the gate of the switch under test is at vdd and the other
gate is at 0 V. The output of the other switch is held at 0 V, and a test current of +istep and
then -istep (istep = 10 uA) is driven into the output of the switch under test. Ron is the change
of that output voltage divided by 2 istep. Each pair is instantiated twice, once for each switch.

The figures are given in the table below, where `<tag>` is `min`, `typ` or `max`.

| Figure               | Unit | Definition                             | Limit |
|----------------------|------|----------------------------------------|-------|
| `ron1_<tag>_ohm`     | ohm  | Ron of switch A, from COM to OUT1 (R1) | none  |
| `ron2_<tag>_ohm`     | ohm  | Ron of switch B, from COM to OUT2 (R2) | none  |
| `mismatch_<tag>_pct` | %    | \|R1 - R2\| / ((R1 + R2) / 2) x 100    | <= 1  |

The mismatch limit must hold at every corner of the block after extraction with wire resistance.
The Ron figures are stretch rows without a limit.

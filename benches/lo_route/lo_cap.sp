lo_cap: capacitance of LO and LOB of lo_route_min and lo_route_max, and their balance
* ==================================================================================================
* lo_cap.sp
* LO and LOB capacitance balance of the LO routes
* ==================================================================================================
* AC at 433 MHz, the LO frequency. Each route is placed once for each lane, which takes AC 1 V
* while the other lane and the shield are held at AC ground by their own 0 V sources. A lane's
* capacitance to everything else is -Im(I) / (2 pi f) of its own source, because the driven
* source delivers its current out of its positive node. The coupling between the lanes is read
* as +Im(I) of the held lane's source. A capacitance read in the wrong sense comes out negative
* and fails the run.

* lo_route_min -------------------------------------------------------------------------------------
*               LO          LOB
Xmin_lo         lo_min_lo   lob_min_lo   lo_route_min
Vlo_min_lo      lo_min_lo   0  dc 0 ac 1
Vlob_min_lo     lob_min_lo  0  0

Xmin_lob        lo_min_lob  lob_min_lob  lo_route_min
Vlo_min_lob     lo_min_lob  0  0
Vlob_min_lob    lob_min_lob 0  dc 0 ac 1

* lo_route_max -------------------------------------------------------------------------------------
*               LO          LOB          VSS
Xmax_lo         lo_max_lo   lob_max_lo   vss_max_lo   lo_route_max
Vlo_max_lo      lo_max_lo   0  dc 0 ac 1
Vlob_max_lo     lob_max_lo  0  0
Vvss_max_lo     vss_max_lo  0  0

Xmax_lob        lo_max_lob  lob_max_lob  vss_max_lob  lo_route_max
Vlo_max_lob     lo_max_lob  0  0
Vlob_max_lob    lob_max_lob 0  dc 0 ac 1
Vvss_max_lob    vss_max_lob 0  0

* Measurement --------------------------------------------------------------------------------------
.save i(vlo_min_lo) i(vlob_min_lob) i(vlob_min_lo)
.save i(vlo_max_lo) i(vlob_max_lob) i(vlob_max_lo)
.control
ac lin 1 433meg 433meg
let w = 2 * pi * real(frequency)

* drawn lane lengths, um
let length_min = 10
let length_max = 400

* lo_route_min
let c_lo_min_ff       = -1e15 * imag(i(vlo_min_lo)) / w
let c_lob_min_ff      = -1e15 * imag(i(vlob_min_lob)) / w
let c_lo_lob_min_ff   =  1e15 * imag(i(vlob_min_lo)) / w
let balance_min_pct   = 200 * abs(c_lo_min_ff - c_lob_min_ff) / (c_lo_min_ff + c_lob_min_ff)
let c_per_um_min_ff   = (c_lo_min_ff + c_lob_min_ff) / (2 * length_min)

* lo_route_max
let c_lo_max_ff       = -1e15 * imag(i(vlo_max_lo)) / w
let c_lob_max_ff      = -1e15 * imag(i(vlob_max_lob)) / w
let c_lo_lob_max_ff   =  1e15 * imag(i(vlob_max_lo)) / w
let balance_max_pct   = 200 * abs(c_lo_max_ff - c_lob_max_ff) / (c_lo_max_ff + c_lob_max_ff)
let c_per_um_max_ff   = (c_lo_max_ff + c_lob_max_ff) / (2 * length_max)

* sense of every capacitance
foreach size min max
  foreach net lo lob lo_lob
    set figure = c_{$net}_{$size}_ff
    let value = $figure
    if value < 0
      echo "Error: $figure is negative, so a current is read in the wrong sense"
    end
  end
end

print c_lo_min_ff c_lob_min_ff c_lo_lob_min_ff balance_min_pct c_per_um_min_ff
print c_lo_max_ff c_lob_max_ff c_lo_lob_max_ff balance_max_pct c_per_um_max_ff
.endc
.end

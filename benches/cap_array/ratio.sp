ratio: each bottom net of the cap_array cells against its binary weight, or against the bank's mean
* ==================================================================================================
* ratio.sp
* Ratio error and unit capacitance of the capacitor arrays
* ==================================================================================================
* Each bottom net is held at 0 V by its own source, whose current gives C = Im(I) / (2 pi f V).
* A missing bottom plate makes C_0 or the mean zero, and the division by zero fails the run.
* The signed errors (top bit against its weight, B0 against the bank's mean) are for mismatch
* samples, whose spread the worst magnitude would hide.

* top plate drive
Vtop top 0 dc 0 ac 1

* cap_array_binary_min
Xbinary_min     top b0_binary_min b1_binary_min 0 cap_array_binary_min
Vb0_binary_min  b0_binary_min  0  0
Vb1_binary_min  b1_binary_min  0  0

* cap_array_binary_max
Xbinary_max     top b0_binary_max b1_binary_max b2_binary_max b3_binary_max 0 cap_array_binary_max
Vb0_binary_max  b0_binary_max  0  0
Vb1_binary_max  b1_binary_max  0  0
Vb2_binary_max  b2_binary_max  0  0
Vb3_binary_max  b3_binary_max  0  0

* cap_array_bank_min
Xbank_min       top b0_bank_min b1_bank_min 0 cap_array_bank_min
Vb0_bank_min    b0_bank_min    0  0
Vb1_bank_min    b1_bank_min    0  0

* cap_array_bank_max
Xbank_max       top b0_bank_max b1_bank_max b2_bank_max b3_bank_max b4_bank_max b5_bank_max
+               b6_bank_max b7_bank_max 0 cap_array_bank_max
Vb0_bank_max    b0_bank_max    0  0
Vb1_bank_max    b1_bank_max    0  0
Vb2_bank_max    b2_bank_max    0  0
Vb3_bank_max    b3_bank_max    0  0
Vb4_bank_max    b4_bank_max    0  0
Vb5_bank_max    b5_bank_max    0  0
Vb6_bank_max    b6_bank_max    0  0
Vb7_bank_max    b7_bank_max    0  0

* cap_array_vga
Xvga            top b0_vga b1_vga b2_vga 0 cap_array_vga
Vb0_vga         b0_vga         0  0
Vb1_vga         b1_vga         0  0
Vb2_vga         b2_vga         0  0

.save i(vb0_binary_min) i(vb1_binary_min)
+     i(vb0_binary_max) i(vb1_binary_max) i(vb2_binary_max) i(vb3_binary_max)
+     i(vb0_bank_min)   i(vb1_bank_min)
+     i(vb0_bank_max)   i(vb1_bank_max)   i(vb2_bank_max)   i(vb3_bank_max)
+     i(vb4_bank_max)   i(vb5_bank_max)   i(vb6_bank_max)   i(vb7_bank_max)
+     i(vb0_vga)        i(vb1_vga)        i(vb2_vga)

.control
ac lin 1 1meg 1meg
let w = 2 * pi * real(frequency)

* cap_array_binary_min
let c0_binary_min = imag(i(vb0_binary_min)) / w
let c1_binary_min = imag(i(vb1_binary_min)) / w
let r_binary_min = vector(2)
let r_binary_min[0] = abs(c0_binary_min / (1 * c0_binary_min) - 1)
let r_binary_min[1] = abs(c1_binary_min / (2 * c0_binary_min) - 1)
let c_unit_binary_min_ff = 1e15 * c0_binary_min
let ratio_abs_binary_min_pct = 100 * vecmax(r_binary_min)
let err_top_binary_min_pct = 100 * (c1_binary_min / (2 * c0_binary_min) - 1)
print ratio_abs_binary_min_pct c_unit_binary_min_ff err_top_binary_min_pct

* cap_array_binary_max
let c0_binary_max = imag(i(vb0_binary_max)) / w
let c1_binary_max = imag(i(vb1_binary_max)) / w
let c2_binary_max = imag(i(vb2_binary_max)) / w
let c3_binary_max = imag(i(vb3_binary_max)) / w
let r_binary_max = vector(4)
let r_binary_max[0] = abs(c0_binary_max / (1 * c0_binary_max) - 1)
let r_binary_max[1] = abs(c1_binary_max / (2 * c0_binary_max) - 1)
let r_binary_max[2] = abs(c2_binary_max / (4 * c0_binary_max) - 1)
let r_binary_max[3] = abs(c3_binary_max / (8 * c0_binary_max) - 1)
let c_unit_binary_max_ff = 1e15 * c0_binary_max
let ratio_abs_binary_max_pct = 100 * vecmax(r_binary_max)
let err_top_binary_max_pct = 100 * (c3_binary_max / (8 * c0_binary_max) - 1)
print ratio_abs_binary_max_pct c_unit_binary_max_ff err_top_binary_max_pct

* cap_array_bank_min
let c0_bank_min = imag(i(vb0_bank_min)) / w
let c1_bank_min = imag(i(vb1_bank_min)) / w
let r_bank_min = vector(2)
let mean_bank_min = (c0_bank_min + c1_bank_min) / 2
let r_bank_min[0] = abs(c0_bank_min / mean_bank_min - 1)
let r_bank_min[1] = abs(c1_bank_min / mean_bank_min - 1)
let c_unit_bank_min_ff = 1e15 * mean_bank_min
let ratio_abs_bank_min_pct = 100 * vecmax(r_bank_min)
let err_b0_bank_min_pct = 100 * (c0_bank_min / mean_bank_min - 1)
print ratio_abs_bank_min_pct c_unit_bank_min_ff err_b0_bank_min_pct

* cap_array_bank_max
let c0_bank_max = imag(i(vb0_bank_max)) / w
let c1_bank_max = imag(i(vb1_bank_max)) / w
let c2_bank_max = imag(i(vb2_bank_max)) / w
let c3_bank_max = imag(i(vb3_bank_max)) / w
let c4_bank_max = imag(i(vb4_bank_max)) / w
let c5_bank_max = imag(i(vb5_bank_max)) / w
let c6_bank_max = imag(i(vb6_bank_max)) / w
let c7_bank_max = imag(i(vb7_bank_max)) / w
let r_bank_max = vector(8)
let mean_bank_max = (c0_bank_max + c1_bank_max + c2_bank_max + c3_bank_max + c4_bank_max + c5_bank_max + c6_bank_max + c7_bank_max) / 8
let r_bank_max[0] = abs(c0_bank_max / mean_bank_max - 1)
let r_bank_max[1] = abs(c1_bank_max / mean_bank_max - 1)
let r_bank_max[2] = abs(c2_bank_max / mean_bank_max - 1)
let r_bank_max[3] = abs(c3_bank_max / mean_bank_max - 1)
let r_bank_max[4] = abs(c4_bank_max / mean_bank_max - 1)
let r_bank_max[5] = abs(c5_bank_max / mean_bank_max - 1)
let r_bank_max[6] = abs(c6_bank_max / mean_bank_max - 1)
let r_bank_max[7] = abs(c7_bank_max / mean_bank_max - 1)
let c_unit_bank_max_ff = 1e15 * mean_bank_max
let ratio_abs_bank_max_pct = 100 * vecmax(r_bank_max)
let err_b0_bank_max_pct = 100 * (c0_bank_max / mean_bank_max - 1)
print ratio_abs_bank_max_pct c_unit_bank_max_ff err_b0_bank_max_pct

* cap_array_vga
let c0_vga = imag(i(vb0_vga)) / w
let c1_vga = imag(i(vb1_vga)) / w
let c2_vga = imag(i(vb2_vga)) / w
let r_vga = vector(3)
let r_vga[0] = abs(c0_vga / (1 * c0_vga) - 1)
let r_vga[1] = abs(c1_vga / (2 * c0_vga) - 1)
let r_vga[2] = abs(c2_vga / (4 * c0_vga) - 1)
let c_unit_vga_ff = 1e15 * c0_vga
let ratio_abs_vga_pct = 100 * vecmax(r_vga)
let err_top_vga_pct = 100 * (c2_vga / (4 * c0_vga) - 1)
print ratio_abs_vga_pct c_unit_vga_ff err_top_vga_pct
.endc
.end

Irisum bias start-up

* Each bias output feeds its OTA, held in reset with the phases stopped as
* during the wake-up's BIAS state. The OTAs draw from the supply ahead of the
* current meter, so idd_ua is the bias block's own.
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* case 1: full supply, enable rises at 5 us
va1 vdda1 0 {vdd}
vm1 vdda1 vdut1 0
vin1 a1 0 pulse(0 {vdd} 5u 1n 1n 1 2)
xbuf1 a1 0 0 vdda1 vdda1 en1 sky130_fd_sc_hd__buf_2
xbufr1 vdda1 0 0 vdda1 vdda1 rst1 sky130_fd_sc_hd__buf_2
xdut1 vdut1 0 en1 ib1a ib2a ib3a irisum_bias
vib1a ib1a d1a 0
vib2a ib2a d2a 0
xload1a vdda1 0 vcm vcm o1pa o1na vcm d1a en1 rst1 0 vdda1 0 vdda1 irisum_ota1
xload2a vdda1 0 vcm vcm o2pa o2na vcm d2a en1 rst1 0 vdda1 0 vdda1 irisum_ota2

* case 2: supply ramps from 0 at 1 us to vdd at 11 us, enable high throughout
va2 vdda2 0 pwl(0 0 1u 0 11u {vdd})
vm2 vdda2 vdut2 0
xbuf2 vdda2 0 0 vdda2 vdda2 en2 sky130_fd_sc_hd__buf_2
xbufr2 vdda2 0 0 vdda2 vdda2 rst2 sky130_fd_sc_hd__buf_2
xdut2 vdut2 0 en2 ib1b ib2b ib3b irisum_bias
vib1b ib1b d1b 0
vib2b ib2b d2b 0
xload1b vdda2 0 vcm vcm o1pb o1nb vcm d1b en2 rst2 0 vdda2 0 vdda2 irisum_ota1
xload2b vdda2 0 vcm vcm o2pb o2nb vcm d2b en2 rst2 0 vdda2 0 vdda2 irisum_ota2

* Gear, because the trapezoidal rule left a slow drift of several percent in the
* measured branch currents with every node voltage settled.
.option method=gear
.control
set num_threads=1
save i(vm1) i(vm2) i(vib1a) i(vib2a) i(vib1b) i(vib2b) v(d1a) v(d1b)
tran 5n 30u 0 10n

* settle from the last sample outside the band, so no measure can fail
let t = time
let i1a = i(vib1a)
let i1b = i(vib1b)
meas tran ifa avg i(vib1a) from=28u to=30u
meas tran ifb avg i(vib1b) from=28u to=30u
meas tran i2a avg i(vib2a) from=28u to=30u
meas tran i2b avg i(vib2b) from=28u to=30u
meas tran idda avg i(vm1) from=28u to=30u
meas tran iddoff avg i(vm1) from=3u to=5u
meas tran vpin avg v(d1a) from=28u to=30u

let outa = abs(i1a - ifa) gt 0.05*abs(ifa)
let outb = abs(i1b - ifb) gt 0.05*abs(ifb)
let out2a = abs(i1a - ifa) gt 0.02*abs(ifa)
let out2b = abs(i1b - ifb) gt 0.02*abs(ifb)
let sa = vecmax(t*outa) - 5u
let sb = vecmax(t*outb) - 10u
let s2a = vecmax(t*out2a) - 5u
let s2b = vecmax(t*out2b) - 10u

* an unstarted bias reads as never settled
if abs(ifa) lt 0.1u
  let sa = 25u
  let s2a = 25u
end
if abs(ifb) lt 0.1u
  let sb = 20u
  let s2b = 20u
end

let settle_us = max(max(sa, sb), 0)*1e6
let settle2_us = max(max(s2a, s2b), 0)*1e6
let iref_ua = min(abs(ifa), abs(ifb))*1e6
let ib2_ua = min(abs(i2a), abs(i2b))*1e6
let idd_ua = abs(idda)*1e6
let idd_off_na = abs(iddoff)*1e9
let settle_full_us = max(sa, 0)*1e6
let settle_ramp_us = max(sb, 0)*1e6
let vpin_v = vpin
print settle_us settle2_us iref_ua ib2_ua idd_ua idd_off_na settle_full_us settle_ramp_us vpin_v
.endc
.end

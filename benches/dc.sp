Irisum whole modulator, DC input, 256 cycles after READY

.param order=0
.param cycles=266
.param tclk=1953.125n
.param tstart=2u
.param run_cycles={cycles}
.param tstop={tstart + run_cycles*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.include $ROOT/benches/whole_dc.inc

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with XSPICE devices unless xtrtol is set
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(clk) v(enable) v(dout) v(ready) v(vdda) v(vddd) v(fs) v(vdiff) v(vcm) i(vdda) i(vddd) i(vrefp_src) i(vrefn_src)
save v(xdut.x3p) v(xdut.x3n)
tran 100n $&tstop

* supply power while converting, over 256 cycles or what the run has of them
let half = 0.5 * v(vdda)[0]
meas tran tready when v(ready)=$&half rise=1
let tend = tready + 256 * tclk
if tend gt tstop
  let tend = tstop
end
meas tran idda avg i(vdda) from=$&tready to=$&tend
meas tran iddd avg i(vddd) from=$&tready to=$&tend
meas tran irefp avg i(vrefp_src) from=$&tready to=$&tend
meas tran irefn avg i(vrefn_src) from=$&tready to=$&tend
let power_uw = -1e6 * (idda * v(vdda)[0] + iddd * v(vddd)[0])
let idda_ua = -1e6 * idda
let iddd_ua = -1e6 * iddd
let irefp_ua = -1e6 * irefp
let irefn_ua = 1e6 * irefn
let ready_us = tready * 1e6
print power_uw idda_ua iddd_ua irefp_ua irefn_ua ready_us
wrdata dc.txt v(clk) v(enable) v(dout) v(ready) v(vdda) v(fs) v(vdiff) v(vcm) v(xdut.x3p) v(xdut.x3n)

* where the run's time went: time points, iterations, load and factor time
rusage all
.endc
.end

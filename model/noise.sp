* Comparator first-stage noise and integration time

* supply
Vdd VDD 0 {vdd}

* decide a 1 mV input once, CLKC rising at 20 ns
Vclkc CLKCS 0 pwl(0 0 20n 0 21n {vdd})
Rclkc CLKCS CLKC 1k
Vtimep TIMEP 0 0.5005
Vtimen TIMEN 0 0.4995
Xtime TIMEP TIMEN CLKC TOUTP TOUTN VDD 0 comparator
Cwtoutp TOUTP 0 10f
Cwtoutn TOUTN 0 10f

* hold a second first stage in its integrating state
* CLKC is tied to the supply, so the tail is on and the reset devices are off. The
* 1 H chokes set the drains to the mid-integration level for the operating point
* and leave them free in .noise. The instance stays unpowered through the
* transient, which the chokes would stall.
Vnsupply NSUPPLY 0 0
Vmid MID 0 0
Vnoisep NOISEP 0 dc 0.5 ac 1
Vnoisen NOISEN 0 0.5
Xnoise NOISEP NOISEN NSUPPLY NOUTP NOUTN NSUPPLY 0 comparator
Lnoisep xnoise.dip MID 1
Lnoisen xnoise.din MID 1
Cwnoutp NOUTP 0 10f
Cwnoutn NOUTN 0 10f

.nodeset v(TOUTP)=0 v(TOUTN)={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(CLKC) v(xtime.dip) v(xtime.din) v(xtime.lp) v(xtime.ln) v(VDD)
echo "noise: timing the first stage from CLKC rising"
tran 0.01n 60n 0 0.02n
let rail = v(VDD)[0]
let half = 0.5*rail
let drop = 0.9*rail
let latch = 0.5*(v(xtime.lp) + v(xtime.ln))
let drain = 0.5*(v(xtime.dip) + v(xtime.din))
meas tran clock when v(CLKC)=half rise=1
meas tran handover when latch=drop fall=1
meas tran level find drain at=handover
let tint_ns = 1e9*(handover - clock)
let handover_v = level
print tint_ns handover_v

* hold the drains at half the handover level and take the input-referred noise
* delete all drops the save list, without which .noise keeps no data.
let middle = 0.5*level
alter vnsupply dc = $&rail
alter vmid dc = $&middle
delete all
echo "noise: .noise of the first stage with its drains at $&middle V"
noise v(xnoise.dip, xnoise.din) vnoisep dec 20 10 10g
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc

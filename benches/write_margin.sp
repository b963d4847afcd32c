flusram_cell write margin: static WBL sweep and a write within the clock-high phase

.include cells/flusram_cell.spice

.csparam supply = {vdd}

* wordline pulse
* the self-timed write holds WWL15 46.5 ns at VDD/2 at sf_cold, with 10 to 90 percent times of 11.2 ns
* up and 49.4 ns down (periphery bench at sf_cold, schematic control and decoder)
.param wwl_width = 46.5n
.param wwl_rise = 14n
.param wwl_fall = 61.8n
.param wwl_start = 20n
.param wwl_fall_start = {wwl_start + wwl_rise/2 + wwl_width - wwl_fall/2}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* write bitlines as the write driver holds them for a 0
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* read port idle, read bitline precharged
vrwl rwl 0 0
vrbl rbl 0 {vdd}

* the dc value is set to VDD for the static sweep and back to 0 for the transient,
* because ngspice starts a transient from the dc value and not from the waveform
vwwl wwl 0 dc 0 pwl(0 0 {wwl_start} 0 {wwl_start + wwl_rise} {vdd} {wwl_fall_start} {vdd} {wwl_fall_start + wwl_fall} 0)

xcell wwl rwl wbl wblb rbl vdd vss flusram_cell

* both analyses start from q = 1
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.save v(wwl) v(xcell.q) v(xcell.qb)

.control
let half = supply/2
set half = "$&half"

* static margin
alter @vwwl[dc] = supply
dc vwbl $&supply 0 -1m
let wbl_flip = -1
meas dc wbl_flip when v(xcell.q)=v(xcell.qb) cross=1 > /dev/null
let wm_mv = wbl_flip*1e3
set wm_mv = "$&wm_mv"

* timed write
alter @vwwl[dc] = 0
tran 0.1n 200n
let t_on = -1
let t_off = -1
meas tran t_on when v(wwl)=$half rise=1 > /dev/null
meas tran t_off when v(wwl)=$half fall=1 > /dev/null
let t_check = t_off + 5n
set t_check = "$&t_check"
let q_check = 1
let qb_check = 0
let t_flip = -1
meas tran q_check find v(xcell.q) at=$t_check > /dev/null
meas tran qb_check find v(xcell.qb) at=$t_check > /dev/null
meas tran t_flip when v(xcell.q)=v(xcell.qb) cross=last to=$t_check > /dev/null

* figures
* a cell that has not flipped 5 ns after WWL falls gets neither figure, so its sample fails
let written = (t_on gt 0) & (t_off gt t_on) & (q_check lt qb_check) & (t_flip gt t_on)
if $wm_mv lt 0
  echo "write_margin: q never fell below qb in the WBL sweep"
else
  if written
    let write_ns = (t_flip - t_on)*1e9
    echo "wm_mv = $wm_mv"
    echo "write_ns = $&write_ns"
  else
    echo "write_margin: q is not below qb 5 ns after WWL fell"
  end
end
.endc

.end

cmp bench: mirror subtraction comparator with its bus loads
* reltol 1e-4: the figures are fractions of a uA on a 64 uA bus
.options reltol=1e-4

* the array's own source and cell: signoff's netlist holds the array as one extracted
* subckt with no cell inside it, so the schematic files that lvs matches are included
.include $ROOT/spice/nepdac_src.sp
.include $ROOT/spice/nepdac_cell.sp
.include $ROOT/benches/cmp_fixture.sp

.control
set num_threads=1

* every result lives in the const plot, so that it outlives each analysis
setplot const
let fail = 0
let lo = 0
let hi = 0
let flo = 0
let fhi = 0
let mid = 0
let k = 0
let ibal_dc = 0
let bus = 0
let gap = 0
let nz = 0
let dlo = 0
let dhi = 0
let itrip = 0
let trip = 0
let half = 0
let expect = vector(8) * 0
let wrong = 0
let t88 = 0
let t100 = 0
let d88 = 0
let d100 = 0
let tdec = 0

* balance at dc: ibal where v(calb) = v(cala), for the bus level and .noise
* +-10 uA: the two cells differ by their mismatch, 2.3 uA at most over 30 samples
let lo = -10u
let hi = 10u
alter ibal dc = $&lo
op
let flo = v(calb) - v(cala)
alter ibal dc = $&hi
op
let fhi = v(calb) - v(cala)
if flo * fhi ge 0
  echo "error: dc balance not bracketed"
  let fail = 1
end
let k = 0
while k lt 40
  let mid = (lo + hi) / 2
  alter ibal dc = $&mid
  op
  if v(calb) gt v(cala)
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let ibal_dc = (lo + hi) / 2
alter ibal dc = $&ibal_dc
op
let bus = v(cala)
let gap = v(calb) - v(cala)
if abs(gap) gt 10m
  echo "error: dc balance not reached"
  let fail = 1
end

* input-referred noise, 10 kHz to 10 MHz: 10 MHz is the noise bandwidth of the
* 50 ns integration window, 10 kHz is slower than a whole calibration (8 us)
noise v(calb, cala) ibal dec 20 10k 10meg
let nz = inoise_total

* trip point: bisection over single compares from a balanced start, read at out
save v(cala) v(calb) v(clk) v(out) v(vdd) i(vma) i(vmb) i(vddc)
let lo = ibal_dc - 3u
let hi = ibal_dc + 3u
let dlo = -1
let dhi = -1
alter ibal dc = $&lo
tran 20p 100n 0 0.1n
let dlo = v(out)[length(time) - 1] - v(vdd)[0] / 2
alter ibal dc = $&hi
tran 20p 100n 0 0.1n
let dhi = v(out)[length(time) - 1] - v(vdd)[0] / 2
if dlo ge 0 or dhi le 0
  echo "error: trip point not bracketed"
  let fail = 1
end
let k = 0
while k lt 14
  let mid = (lo + hi) / 2
  alter ibal dc = $&mid
  tran 20p 100n 0 0.1n
  if v(out)[length(time) - 1] gt v(vdd)[0] / 2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let itrip = (lo + hi) / 2
alter ibal dc = $&itrip
tran 20p 100n 0 0.1n
let ia = -1
let ib = -1
meas tran ia find i(vma) at=79n
meas tran ib find i(vmb) at=79n
if ia lt 0 or ib lt 0
  echo "error: sink currents not measured"
  let fail = 1
end
let trip = itrip + ib - ia

* slot sequence about the trip point, then en low
tran 20p 2100n 0 0.1n
let half = v(vdd)[0] / 2
let expect = vector(8) * 0
let expect[0] = 1
let expect[1] = 0
let expect[2] = 0
let expect[3] = 1
let expect[4] = 1
let expect[5] = 1
let expect[6] = 0
let expect[7] = 0
let wrong = 0
let k = 0
while k lt 8
  let t88 = (k + 2) * 100n + 88n
  let t100 = (k + 3) * 100n
  let o88 = -10
  let o100 = -10
  meas tran o88 find v(out) at=$&t88
  meas tran o100 find v(out) at=$&t100
  if o88 lt -1 or o100 lt -1
    echo "error: out not sampled"
    let fail = 1
  end
  let d88 = o88 gt half
  let d100 = o100 gt half
  if d88 ne expect[k] or d100 ne expect[k]
    let wrong = wrong + 1
  end
  let k = k + 1
end

* decision time on the two 0.25 uA slots that flip out
let td2 = -1
let td4 = -1
meas tran td2 trig v(clk) val=$&half rise=1 td=370n targ v(out) val=$&half fall=1 td=370n
meas tran td4 trig v(clk) val=$&half rise=1 td=570n targ v(out) val=$&half rise=1 td=570n
if td2 lt 0 or td4 lt 0
  echo "error: decision time not measured"
  let fail = 1
end
let tdec = td2
if td4 gt td2
  let tdec = td4
end

* supply 1 us after en fell, lines still, trim source off
alter ibal dc = 0
tran 1n 2100n 0 1n
let ioff = 1
meas tran ioff avg i(vddc) from=2020n to=2100n
if ioff gt 0.5
  echo "error: off current not measured"
  let fail = 1
end

if fail eq 0
  let bus_v = bus
  let noise_ua = nz * 1e6
  let trip_ua = trip * 1e6
  let wrong_decisions = wrong
  let i_off_ua = -ioff * 1e6
  let t_decide_ns = tdec * 1e9
  echo "bus_v = $&bus_v"
  echo "noise_ua = $&noise_ua"
  echo "trip_ua = $&trip_ua"
  echo "wrong_decisions = $&wrong_decisions"
  echo "i_off_ua = $&i_off_ua"
  echo "t_decide_ns = $&t_decide_ns"
end
.endc
.end

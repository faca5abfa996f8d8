cmp_trip bench: the comparator's trip point alone, for its spread over mismatch samples
* reltol 1e-4: the figure is a fraction of a uA on a 64 uA bus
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
let dlo = 0
let dhi = 0
let itrip = 0
let trip = 0

* balance at dc, the start of the search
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
while k lt 30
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

* trip point: bisection over single compares from a balanced start
* eleven halvings of 6 uA leave 3 nA, against a budget of 1 uA at 3 sigma
save v(out) v(vdd) i(vma) i(vmb) v(cala) v(calb)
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
while k lt 11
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
let vin = 0
let va79 = 0
let vb79 = 0
meas tran va79 find v(cala) at=79.9n
meas tran vb79 find v(calb) at=79.9n
let vin = vb79 - va79
let vin_mv = vin * 1e3
echo "vin_at_clock_mv = $&vin_mv"
if ia lt 0 or ib lt 0
  echo "error: sink currents not measured"
  let fail = 1
end

* the trip as the cell current difference on the buses, so the sinks' own mismatch drops out
if fail eq 0
  let trip_ua = (itrip + ib - ia) * 1e6
  echo "trip_ua = $&trip_ua"
end
.endc
.end

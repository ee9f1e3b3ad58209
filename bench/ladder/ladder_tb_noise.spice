* ladder noise with the rail trimmed to a 250 Hz cutoff

.include netlist/ota.spice
.include netlist/fddta.spice
.include netlist/ladder.spice
.include netlist/vcm_ref.spice

xdut ip in op on vcore 0 ladder
xvcm vcm vcore 0 vcm_ref
vcore vcore 0 0.57

* the trim's ceiling: the rail is regulated down from vdd
.csparam rail_max = {vdd}

* input 100 kOhm a side around vcm, load 2 pF a side
vsig sig 0 dc 0 ac 1
* The source senses vcm without loading it, so the input gates' current does not
* return through vcm_ref.
ecm cm_src 0 vcm 0 1
esp sp cm_src sig 0 0.5
esn sn cm_src sig 0 -0.5
rsp sp ip 100k
rsn sn in 100k
clp op 0 2p
cln on 0 2p

.control
save v(op) v(on)

* Bisect the rail on the drop from 10 to 250 Hz, which falls as the rail rises. The
* sweep has three points, since ngspice runs 'ac lin 2' at the first frequency alone.
set low = 0.3
set high = "$&rail_max"
repeat 18
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alter vcore dc = $mid
  ac lin 3 10 250
  let h = db(v(op) - v(on))
  let drop = h[0] - h[2]
  if drop lt 3
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end

* cutoff at the trimmed rail
let rail_v = ($low + $high) / 2
set rail = "$&rail_v"
alter vcore dc = $rail
ac dec 200 1 1k
let h = db(v(op) - v(on))
meas ac gain10_db find h at=10
let level = gain10_db - 3
meas ac cutoff_hz when h=level fall=1
let rail_v = $rail
print rail_v
let trim_error_pct = 100 * (cutoff_hz - 250) / 250
print trim_error_pct
set trim = "$&trim_error_pct"

* Integrate the input-referred density by trapezoids, since ngspice's own inoise_total
* read 30% high on a plain RC check.
delete all
noise v(op, on) vsig dec 40 0.5 400
setplot noise1
let f = real(frequency)
let p = inoise_spectrum^2
let n = length(f)
let total = 0
let k = 0
while k < n - 1
  let a = f[k]
  let b = f[k + 1]
  let lo = (a lt 1) + (a ge 1) * a
  let hi = (b gt 250) * 250 + (b le 250) * b
  if hi gt lo
    let pa = p[k] + (p[k + 1] - p[k]) * (lo - a) / (b - a)
    let pb = p[k] + (p[k + 1] - p[k]) * (hi - a) / (b - a)
    let total = total + (hi - lo) * (pa + pb) / 2
  end
  let k = k + 1
end
let noise_uvrms = sqrt(total) * 1e6

* report the noise only on a trimmed ladder, so that a missed trim fails the row
if abs($trim) lt 0.5
  print noise_uvrms
else
  echo "ladder_noise: trim missed 250 Hz, no noise figure"
end
.endc
.end

* ota rail sweep: Gm, Go and output common mode against vcore

xdut ip in xp xn vcore 0 ota
xvcm vcm vcore 0 vcm_ref
vcore vcore 0 0.5

* inputs around vcm, outputs held at vcm
vip ip vcm dc 0 ac 0.5
vin in vcm dc 0 ac -0.5
vop xp vcm dc 0
von xn vcm dc 0

.control
set rail = 0.36
set gm_prev = 0
set rail_prev = 0
set r216 = 0
set r240 = 0
set r264 = 0
while $rail < 0.761
  alter vcore dc = $rail
  op
  let iota = -i(vcore)
  let vsp = v(vcm) / $rail
  set iota = "$&iota"
  set vsp = "$&vsp"
  ac lin 1 1 1
  let gm = real(i(vop) - i(von))
  set gm = "$&gm"

  * output conductance with the inputs still
  alter vip ac = 0
  alter vin ac = 0
  alter vop ac = 0.5
  alter von ac = -0.5
  ac lin 1 1 1
  let go = real(i(von) - i(vop))
  let gain = $gm / go
  echo "step rail=$rail gm=$gm go=$&go gm_go=$&gain vsp=$vsp i=$iota"
  alter vop ac = 0
  alter von ac = 0
  alter vip ac = 0.5
  alter vin ac = -0.5

  * interpolate the rails of the three targets
  if ($gm_prev > 0) & ($gm_prev < 216n) & ($gm >= 216n)
    let r = $rail_prev + (216n - $gm_prev) * ($rail - $rail_prev) / ($gm - $gm_prev)
    set r216 = "$&r"
  end
  if ($gm_prev > 0) & ($gm_prev < 240n) & ($gm >= 240n)
    let r = $rail_prev + (240n - $gm_prev) * ($rail - $rail_prev) / ($gm - $gm_prev)
    set r240 = "$&r"
  end
  if ($gm_prev > 0) & ($gm_prev < 264n) & ($gm >= 264n)
    let r = $rail_prev + (264n - $gm_prev) * ($rail - $rail_prev) / ($gm - $gm_prev)
    set r264 = "$&r"
  end
  set gm_prev = $gm
  set rail_prev = $rail
  let next = $rail + 0.02
  set rail = "$&next"
end
echo "rail_gm216 = $r216"
echo "rail_gm240 = $r240"
echo "rail_gm264 = $r264"
.endc
.end

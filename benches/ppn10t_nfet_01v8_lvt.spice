* nfet_01v8_lvt constants of the PPN10T cell: PD and PG at the cell's sizes
*
* vt    extrapolated from sqrt(Id) at its steepest, Vgs swept to 1.8 V, Vds = VDD (mV)
* isat  Id at Vgs = Vds = VDD (uA)
* glin  Id / Vds at Vgs = VDD, Vds = 10 mV (uS)
* ioff  Id at Vgs = 0, Vds = VDD (pA)
*
* The caller supplies the models, the temperature, vdd and the sizes.

vg g 0 {vdd}
vdpd dpd 0 {vdd}
vdpg dpg 0 {vdd}
xpd dpd g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wpd} l={lpd}
xpg dpg g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wpg} l={lpg}

* 1 pS of gmin across each junction would add 1.2 pA to ioff
.option gmin=1e-15

.control
set num_threads=1
let supply = @vg[dc]
set supply = "$&supply"
set roles = ( pd pg )

* off state
alter vg dc = 0
op
foreach role $roles
  let value = 1e12 * abs(vd{$role}#branch)
  echo ioff_$role = $&value
end
alter vg dc = $supply

* saturation
op
foreach role $roles
  let value = 1e6 * abs(vd{$role}#branch)
  echo isat_$role = $&value
end

* linear region
foreach role $roles
  alter vd$role dc = 0.01
end
op
foreach role $roles
  let value = 1e6 * abs(vd{$role}#branch) / 0.01
  echo glin_$role = $&value
  alter vd$role dc = $supply
end

* threshold, Vgs up to the devices' 1.8 V so that a low VDD still has the steepest point inside
dc vg 0 1.8 5e-3
foreach role $roles
  let root = sqrt(abs(vd{$role}#branch))
  let slope = deriv(root)
  let steepest = vecmax(slope)
  let point = 0
  let found = -1
  while point < length(slope)
    if slope[point] = steepest
      let found = point
    end
    let point = point + 1
  end
  if found > 0 & found < length(slope) - 1
    let value = 1000 * (v(g)[found] - root[found] / steepest)
    echo vt_$role = $&value
  else
    echo vt_$role = failed
  end
end
.endc
.end

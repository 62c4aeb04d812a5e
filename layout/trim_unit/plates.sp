* plate capacitances of the extracted trim unit
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/trim_unit/extracted/trim_unit.spice

X1 top bottom trim_unit
Vtop top 0 dc 0 ac 1
Vbottom bottom 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2*pi*1e6

* between plates, typical and the cap corners
foreach area 1.5e-15 1.35e-15 1.65e-15
  alterparam cap_carea = $area
  reset
  ac lin 1 1meg 1meg
  let plates_fF = abs(imag(i(vbottom)))/omega*1e15
  let top_fF = abs(imag(i(vtop)))/omega*1e15
  echo "cap_carea $area"
  print plates_fF top_fF
end

* bottom plate alone, typical
alterparam cap_carea = 1.5e-15
reset
alter vtop ac = 0
alter vbottom ac = 1
ac lin 1 1meg 1meg
let bottom_fF = abs(imag(i(vbottom)))/omega*1e15
print bottom_fF
.endc
.end

* drain current of the kit device at weak-inversion gate voltages, vds 0.1 V
.lib @library@ tt
.temp 27
.options reltol=1e-6 abstol=1e-15 gmin=1e-15
vgate g 0 0
vdrain d 0 0.1
@instances@
.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach vgs @gate_voltages@
  dc vgate $vgs $vgs 0.01
  let id = -i(vdrain)
  wrdata points.txt id
end
.endc
.end

off nmos switch with both terminals near a 0.25 v bitline bias
vsupply vdd 0 {vdd}
vsource source 0 0.25
vdrain drain 0 0.26
xnarrow drain 0 source 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xwide drainw 0 source 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vdrainw drainw drain 0
* the kit notes' case: source at vss, drain at 0.25 v
xground drain0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vdrain0 drain0 0 0.25

.control
set num_threads=1
option numdgt=7
op
let ground_pa = -i(vdrain0)*1e12
echo "off_pa_ground = $&ground_pa"
foreach case 1 3 10
  let level = 0.25 + $case/100
  alter vdrain dc = $&level
  op
  let narrow_pa = (i(vdrainw) - i(vdrain))*1e12
  let wide_pa = -i(vdrainw)*1e12
  echo "off_pa_narrow_$case = $&narrow_pa"
  echo "off_pa_wide_$case = $&wide_pa"
end
.endc
.end

SUMTRA npn units of the core pair against temperature
* One unit of each array at the core's unit current, 10 uA / 160 at 27 C and PTAT,
* with Vbc = 0 as in the core. Array figures are 160 units.

* UNITS
bq1 0 N1 i=62.5n*(temper+273.15)/300.15
vc1 N1 C1 0
vs1 S1 0 0
xq1 C1 N1 0 S1 npn13G2 Nx=1
bq2 0 N2 i=62.5n*(temper+273.15)/300.15
vc2 N2 C2 0
vs2 S2 0 0
ve2 E2 0 0
xq2 C2 N2 E2 S2 npn13G2 Nx=8

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let ic1 = i(vc1)
  let ic2 = i(vc2)
  let ib1 = 62.5n * ($celsius + 273.15) / 300.15 - ic1
  let ib2 = 62.5n * ($celsius + 273.15) / 300.15 - ic2
  let beta1 = ic1 / ib1
  let beta2 = ic2 / ib2
  let base_na = 160e9 * (ib1 + ib2)
  let leak1_na = 160e9 * abs(i(vs1))
  let leak2_na = 160e9 * abs(i(vs2))
  let vbe1 = v(n1)
  let dvbe_mv = 1e3 * (v(n1) - v(n2))
  let kelvin = $celsius + 273
  echo "beta1_at$&kelvin = $&beta1"
  echo "beta2_at$&kelvin = $&beta2"
  echo "base_na_at$&kelvin = $&base_na"
  echo "leak1_na_at$&kelvin = $&leak1_na"
  echo "leak2_na_at$&kelvin = $&leak2_na"
  echo "vbe1_v_at$&kelvin = $&vbe1"
  echo "dvbe_mv_at$&kelvin = $&dvbe_mv"
end
.endc
.end

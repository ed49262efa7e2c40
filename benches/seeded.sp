SUMTRA operating point seeded with PG low
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

* Each seed starts the Newton search from a PG that turns every PG copy
* far past its final current, where a second balance of the core loop would lie.
.param pgseed=0
.nodeset v(xdut.pg)={pgseed}

.control
foreach seed 0 0.3 0.6 0.9 1.2
  alterparam pgseed = $seed
  reset
  op
  let vref = v(vref)
  let pg = v(xdut.pg)
  let idd_ua = -i(vdd) * 1e6
  echo "pg_v = $&pg"
  echo "vref_v = $&vref"
  echo "idd_ua = $&idd_ua"
end
.endc
.end

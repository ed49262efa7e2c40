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

* A seed whose Newton search fails falls back to a transient operating point,
* which need not be a DC solution. The transient after each operating point
* shows whether the state holds, and VREF is read at its end.
.option method=gear reltol=1e-4
.control
foreach seed 0 0.3 0.6 0.9 1.2
  alterparam pgseed = $seed
  reset
  op
  let vref_op = v(vref)
  let pg = v(xdut.pg)
  echo "pg_v = $&pg"
  echo "vref_op_v = $&vref_op"
  set vref_at_op = $&vref_op
  tran 1u 2m
  let vref = v(vref)[length(v(vref)) - 1]
  let moved_mv = 1e3 * abs(vref - $vref_at_op)
  echo "vref_v = $&vref"
  echo "moved_mv = $&moved_mv"
end
.endc
.end

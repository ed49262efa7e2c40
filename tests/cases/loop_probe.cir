* TRANSCONDUCTOR LOOP
* gm pulls gm*v(break) out of N1, so the loop is negative at DC. Every
* element value comes from the test as a .param.
gstage N1 0 BREAK 0 {gm}
r1 N1 0 {r1}
c1 N1 0 {c1}
r2 N1 RETURN {r2}

* RETURN LOAD
r3 RETURN 0 {r3}
c3 RETURN 0 {c3}

* INPUT LOAD
* Seen by the return node only while the loop is closed
ry BREAK 0 {ry}
cy BREAK 0 {cy}

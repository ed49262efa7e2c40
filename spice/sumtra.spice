* TOP LEVEL
* The core, buffer and V-to-I loops close here, so a testbench can open any
* one of them on sumtra_open. PGOUT is the error amplifier's output and PG the
* gate line to every other block.
.subckt sumtra VDD VSS VREF IPTAT IPTRT SHDN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4
xopen VDD VSS VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 B B A A FB FB SENSE SENSE PG PG sumtra_open
.ends sumtra

.subckt sumtra_open VDD VSS VREF IPTAT IPTRT SHDN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4
+ B INP A INM FB FBIN SENSE SENSEIN PGOUT PG

* BLOCKS
xstartup VDD VSS PG SHDN startup
xcore VDD VSS PG PC T A B VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 core
xerramp VDD VSS INP INM PGOUT PC erramp
xbuffer VDD VSS VTAP VREF FB FBIN PG PC SHDN buffer
xptrt VDD VSS PG T IPTAT IPTRT SENSE SENSEIN ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 SHDN ptrt

* WIRE LOADS
* The routes between blocks in the drawn macro: each net's capacitance in the
* extracted macro less its blocks' own extractions (scripts/wire_loads.py, on
* the macro built from 17840d1). The macro's joins of FB and SENSE add less
* than 1 fF, so those nets carry none.
xwire_pg PG VSS cparasitic c=114.9f
xwire_pc PC VSS cparasitic c=139.4f
xwire_vtap VTAP VSS cparasitic c=0.7f
xwire_a A VSS cparasitic c=6.5f
xwire_b B VSS cparasitic c=7.7f
xwire_t T VSS cparasitic c=74.4f

.ends sumtra_open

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
* PG runs to all five blocks, VTAP to the buffer and T to the PTRT cell, so
* they get the longest routes.
xwire_pg PG VSS cparasitic c=60f
xwire_pc PC VSS cparasitic c=40f
xwire_vtap VTAP VSS cparasitic c=40f
xwire_a A VSS cparasitic c=15f
xwire_b B VSS cparasitic c=15f
xwire_t T VSS cparasitic c=40f
xwire_fb FB VSS cparasitic c=10f
xwire_sense SENSE VSS cparasitic c=10f

.ends sumtra_open

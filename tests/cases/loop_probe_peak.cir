* TRANSCONDUCTOR LOOP WITH A RESONANT SIDE PATH
* The main path crosses 0 dB once near 8 MHz. The tank at 40 MHz lifts the
* loop gain above 0 dB a second time.
gstage N1 0 BREAK 0 1m
r1 N1 0 1meg
c1 N1 0 5p
r2 N1 RETURN 20k
r3 RETURN 0 20k
c3 RETURN 0 1p
ry BREAK 0 100k
cy BREAK 0 2p

* TANK
gtank TANK 0 BREAK 0 10m
rtank TANK 0 2k
ltank TANK 0 1.58u
ctank TANK 0 10p
ccouple TANK RETURN 1p

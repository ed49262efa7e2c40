* PINS
* Static pins follow VDD, so they stay legal while the supply ramps.
.param code=16 icode=16 cload=5p
.param trimbit0 = {floor(code/1)-2*floor(code/2)}
.param trimbit1 = {floor(code/2)-2*floor(code/4)}
.param trimbit2 = {floor(code/4)-2*floor(code/8)}
.param trimbit3 = {floor(code/8)-2*floor(code/16)}
.param trimbit4 = {floor(code/16)-2*floor(code/32)}
.param itrimbit0 = {floor(icode/1)-2*floor(icode/2)}
.param itrimbit1 = {floor(icode/2)-2*floor(icode/4)}
.param itrimbit2 = {floor(icode/4)-2*floor(icode/8)}
.param itrimbit3 = {floor(icode/8)-2*floor(icode/16)}
.param itrimbit4 = {floor(icode/16)-2*floor(icode/32)}
btrim0 TRIM0 0 v=v(VDD)*trimbit0
btrim1 TRIM1 0 v=v(VDD)*trimbit1
btrim2 TRIM2 0 v=v(VDD)*trimbit2
btrim3 TRIM3 0 v=v(VDD)*trimbit3
btrim4 TRIM4 0 v=v(VDD)*trimbit4
bitrim0 ITRIM0 0 v=v(VDD)*itrimbit0
bitrim1 ITRIM1 0 v=v(VDD)*itrimbit1
bitrim2 ITRIM2 0 v=v(VDD)*itrimbit2
bitrim3 ITRIM3 0 v=v(VDD)*itrimbit3
bitrim4 ITRIM4 0 v=v(VDD)*itrimbit4

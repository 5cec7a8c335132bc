* DAC CODE SOURCES
* CODE is a voltage that a DC sweep steps; each bit line follows its bit of CODE and moves
* linearly to the next code's level between integer codes, so that a sweep at half a code a
* step starts each point from the last one's solution. DB is the complement of D. The deck
* gives VCODE and the shunt.
.func bitof(n, w) = {floor(n/w) - 2*floor(n/(2*w))}
.func level(c, w) = {(1 - (c - floor(c)))*bitof(floor(c), w) + (c - floor(c))*bitof(floor(c) + 1, w)}
BD4 d4 0 V = {vdd}*level(v(code), 16)
BD3 d3 0 V = {vdd}*level(v(code), 8)
BD2 d2 0 V = {vdd}*level(v(code), 4)
BD1 d1 0 V = {vdd}*level(v(code), 2)
BD0 d0 0 V = {vdd}*level(v(code), 1)
BDB4 db4 0 V = {vdd} - v(d4)
BDB3 db3 0 V = {vdd} - v(d3)
BDB2 db2 0 V = {vdd} - v(d2)
BDB1 db1 0 V = {vdd} - v(d1)
BDB0 db0 0 V = {vdd} - v(d0)

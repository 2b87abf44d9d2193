* MEMS pressure sensor: Cs behind its lead resistance
* The lead defaults to 100 ohm. Its nominal stays a literal on rlead, because the agreement bench
* reads it there, and a deck sets another lead through scale (1 mohm stands in for 0).
.subckt tapir_sensor pin gnd c=13p lead=100
rlead pin plate 100 scale={max(lead, 1m)/100}
csensor plate gnd {c}
.ends tapir_sensor

* MEMS pressure sensor: Cs behind its lead resistance
.subckt tapir_sensor pin gnd c=13p
rlead pin plate 100
csensor plate gnd {c}
.ends tapir_sensor

* Bench environment: board supplies, bond wires, driven inputs and clocks

* supply or reference pin from the board
.subckt board_rail pin level=1.2
vsource source 0 {level}
rsource source board 2
cboard board esr 100n
resr esr 0 20m
lbond board bond 1n
rbond bond sense 0.1
* zero-volt sense source, so the pin current is read after the bond wire
vsense sense pin 0
.ends board_rail

* clock or logic input: 0.3 ns edges through 100 ohm
.subckt logic_drive pin source
rdrive source pin 100
.ends logic_drive

* analog input through 50 ohm
.subckt analog_drive pin source
rdrive source pin 50
.ends analog_drive

* INVERTER DRIVE
* The tap is low while the clock is stopped, as on the chip, where the buffer then holds the
* chain's clock low. cdrive stands for what the tap carries beyond the deck's own devices and
* slows the edges to no faster than the ring's, which the bench checks against its ring probe.
vdrive drivein 0 pulse({vdd} 0 {tclock} 60p 60p {duty*period - 60p} {period})
rdrive drivein drivegate 1k
xdrive drivegate 0 0 vdd vdd vco sky130_fd_sc_hd__clkinv_1
cdrive vco 0 {cdrive}

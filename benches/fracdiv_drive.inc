* INVERTER DRIVE
* The tap is low while the clock is stopped, as on the chip, where the buffer then holds the
* chain's clock low. cdrive stands for the tap's other loads and slows the edges to no faster
* than the ring's, which the post checks against the ring run's own edges.
vdrive drivein 0 pulse({vdd} 0 {tclock} 60p 60p {duty*period - 60p} {period})
rdrive drivein drivegate 1k
xdrive drivegate 0 0 vdd vdd vco sky130_fd_sc_hd__clkinv_1
cdrive vco 0 {cdrive}

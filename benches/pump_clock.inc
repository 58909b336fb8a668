* ----------------------------------------------------------------------------
* pump_clock.inc   master clock of the pump benches
* ----------------------------------------------------------------------------
.param fclk=40e6

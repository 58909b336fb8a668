* ----------------------------------------------------------------------------
* pump_clock.inc   master clock of the pump benches
* ----------------------------------------------------------------------------
* Written by python -m licop.pump_study.
.param fclk=20e6

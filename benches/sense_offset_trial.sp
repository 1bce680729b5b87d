sense amp offset trial: 128 amps at the fast-mode supply
* ============================================================================
* sense_offset_trial.sp  standalone offset sweep of 128 sense amps
* ============================================================================

.param sense_supply = {vdd}

.control
tran 0.5n 30n
.endc

.include sense_offsets.inc
.include sense_decisions.inc
.end

model bench composition case
.param vdd=1.8
.param level=0.5
.include model_deck.inc
vsup VDD 0 {vdd}
.control
print level
.endc
.end

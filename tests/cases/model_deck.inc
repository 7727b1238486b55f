* included part
rload VDD out 1k
.include $ROOT/tests/cases/model_deck_nested.inc

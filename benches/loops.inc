* fixture of the loop-gain decks, undriven
.include fixture.inc
rinp inp 0 50
rinn inn 0 50
rload out 0 50
xdut inp inn out vcc 0 iref hi pa

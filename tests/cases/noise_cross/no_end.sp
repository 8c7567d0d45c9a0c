* a deck whose last line is not .end
.control
op
.endc

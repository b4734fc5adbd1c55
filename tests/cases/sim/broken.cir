* Deck that calls a subcircuit nobody defined
VDD vdd 0 1.2
XMISSING vdd 0 NO_SUCH_CELL
.control
op
echo @@measurements
print v(vdd)
echo @@end
.endc
.end

garbled deck: an instance of a cell that does not exist and a capacitor without a value
vdd vdd 0 1.2
xbuf vdd out vdd 0 nosuchcell
cload out
.control
set num_threads=1
op
print v(out)
.endc
.end

two switches
xinputp vinp botp1 botp0 track vdd_ip 0 input_switch
xinputn vinn botn1 botn0
+ track vdd_ip 0 input_switch
xother a b other
.end

* stimulus_bits: directives for the expander's known answer
vdd vdd 0 0.7
vdata data 0 pwl(0 0  150p 0  160p {vdd}  350p {vdd}  360p 0  1100p 0  1110p {vdd}
+ 1200p {vdd}  1210p 0  1500p 0  1510p {vdd/2}  2000p {vdd/2})
rdata data 0 1k
vword word 0 pwl(0 0  100p 0  110p {vdd}  300p {vdd}  310p {vdd}  500p {vdd}  510p 0)
rword word 0 1k
vpad pad 0 dc 0.4 pwl(0 0.4  1n 0.4  2000p 0.2  2010p 0.6  2103p 0.6  2113p 0.2
+ 2200p 0.2  2210p 0.6  2303p 0.6  2313p 0.2) td=5p
rpad pad 0 1k
.end

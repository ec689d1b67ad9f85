* cells for the model tests
.subckt rx_comparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
r1 inp inn 1k
.ends rx_comparator

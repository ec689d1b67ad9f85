* stimulus_bits: directives for the expander's known answer
vdd vdd 0 0.7
*@nrz vdata data 0 high={vdd} low=0 mid={vdd/2} edge=10p ui=100p stop=2n
*@bits bits=0110 at=50p
*@bits bits=prbs7 count=8 at=500p
*@bits bits=m at=1500p edges=every
rdata data 0 1k
*@nrz vword word 0 high=0 low={vdd} edge=10p
*@bits bits=prbs7 skip=6 stride=2 count=4 at=-100p ui=200p edges=every
rword word 0 1k
*@nrz vpad pad 0 high=0.6 low=0.2 edge=10p ui=100p idle=low lead='0 0.4 1n 0.4' prefix='dc 0.4' suffix=td=5p
*@bits bits=10*2 at=2n fall_delay=3p
rpad pad 0 1k
.end

* Supplies ramped from 0, VDDH first, for a start from power-up: tran ... uic
* needs no operating point. A VDDL-domain input that rests high ramps with
* VDDL, pwl(0 0 {vddl_on} 0 {vddl_up} {vdd}); one that rests low stays at 0.
.param vddh_up=0.3n vddl_on=0.3n vddl_up=0.8n
vvddh vddh 0 pwl(0 0 {vddh_up} {vddh})
vvddl vddl 0 pwl(0 0 {vddl_on} 0 {vddl_up} {vdd})

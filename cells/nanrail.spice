* Nanrail top
.subckt nanrail vdd vss vccd inp inn out vcm pd tm trim5 trim4 trim3 trim2 trim1 trim0
+ trim_high4 trim_high3 trim_high2 trim_high1 trim_high0 trim_low4 trim_low3 trim_low2 trim_low1 trim_low0 cmp

* pins, shifters, comparator path
xctrl vdd vss vccd pd tm trim5 trim4 trim3 trim2 trim1 trim0
+ trim_high4 trim_high3 trim_high2 trim_high1 trim_high0 trim_low4 trim_low3 trim_low2 trim_low1 trim_low0
+ out cmp pdh enh tmh tmh_b t5 t4 t3 t2 t1 t0 h4 h3 h2 h1 h0 l4 l3 l2 l1 l0 nanrail_ctrl

* input switches at the input stage's gates
xinsw vdd vss inp inn vcm inp_i inn_i tmh tmh_b nanrail_inswitch

* bias and references
xbias vdd vss pdh enh nb pb nf casn casp abp abn nanrail_bias

* DAC references that follow the input gm, and the rail gates
xtrimref vdd vss pdh enh pb idac irh irl nsl psl snd spd nanrail_trimref

* input pairs, inp side folds into the output branch
xinput vdd vss inp_i inn_i nb pb ftb fta fbb fba nsl psl snd spd nanrail_input

* summing stage and class-AB control
xsum vdd vss nf casn casp abp abn fta ftb fba fbb pdrv ndrv nanrail_sum

* drivers, Miller capacitors to the cascode sources
xout vdd vss pdrv ndrv out pdh enh tmh tmh_b ftb fbb nb pb nanrail_output

* trim DAC, a rising code pulls the output branch like a rising inp
xdac vdd vss pdh tmh idac t5 t4 t3 t2 t1 t0 ftb fta nanrail_trimdac

* rail DACs, each passing its code only where the pair of the other rail is off
xdach vdd vss pdh irh h4 h3 h2 h1 h0 ftb fta nanrail_raildac
xdacl vdd vss pdh irl l4 l3 l2 l1 l0 ftb fta nanrail_raildac

* estimated wire loads between the blocks, 0.1 fF/um of metal 1 and 2
* The blocks' own wiring is in their extractions, the routes between them are in none until the
* top level is drawn, so every route keeps its estimate.
cw_inp_i inp_i vss 20f $ input switches to the pair gates, side by side
cw_inn_i inn_i vss 20f
cw_fta fta vss 40f
cw_fba fba vss 40f
cw_ftb ftb vss 90f $ also runs to the Miller capacitor in the output stage
cw_fbb fbb vss 90f $ also runs to the Miller capacitor in the output stage
cw_pdrv pdrv vss 50f
cw_ndrv ndrv vss 50f
cw_out out vss 80f
cw_nb nb vss 60f
cw_pb pb vss 60f
cw_nf nf vss 40f
cw_casn casn vss 30f
cw_casp casp vss 30f
cw_abp abp vss 30f
cw_abn abn vss 30f
cw_idac idac vss 30f
cw_irh irh vss 30f
cw_irl irl vss 30f
cw_nsl nsl vss 40f
cw_psl psl vss 40f
cw_snd snd vss 40f
cw_spd spd vss 40f
cw_pdh pdh vss 60f
cw_enh enh vss 60f
cw_tmh tmh vss 60f $ also runs to the input switches beside the input stage
cw_tmh_b tmh_b vss 60f
.ends nanrail

Dorcal quantizer comparator offset and decision delay
* ------------------------------------------------------------------------------
* quantizer.sp    comparator offset through the ladder, decision delay
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Levels and timing
* ------------------------------------------------------------------------------
.param period    = 62.5n
.param vqp_level = 0.5
.param vqn_level = 0.1
.param common    = 0.3
.param lsb       = '(vqp_level - vqn_level)/16'
.param step      = 32m
.param window    = 10n

* ------------------------------------------------------------------------------
* Supplies and ladder
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vddd vddd 0 {vddd}

* reference buffer output resistance
vqp   vqp_source 0 {vqp_level}
rqp   vqp_source vqp 10
vqn   vqn_source 0 {vqn_level}
rqn   vqn_source vqn 10

xladder vqp vqn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
vlatch latch_source 0 pulse(0 {vddd} {period/2} 0.3n 0.3n {period/2 - 0.3n} {period})
rlatch latch_source latch 50

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Binary search on the differential input, one step a clock. Each step is
* applied as a constant rate over a window early in the reset phase, after the
* decision of the clock before. The step halves from 32 mV, so the search spans
* +-64 mV and ends within 0.07 mV of the threshold.
vrate rate 0 pwl(0 0
+ {1*period + 5n}  0 {1*period + 5.1n}  {step/window}      {1*period + 15n}  {step/window}      {1*period + 15.1n}  0
+ {2*period + 5n}  0 {2*period + 5.1n}  {step/2/window}    {2*period + 15n}  {step/2/window}    {2*period + 15.1n}  0
+ {3*period + 5n}  0 {3*period + 5.1n}  {step/4/window}    {3*period + 15n}  {step/4/window}    {3*period + 15.1n}  0
+ {4*period + 5n}  0 {4*period + 5.1n}  {step/8/window}    {4*period + 15n}  {step/8/window}    {4*period + 15.1n}  0
+ {5*period + 5n}  0 {5*period + 5.1n}  {step/16/window}   {5*period + 15n}  {step/16/window}   {5*period + 15.1n}  0
+ {6*period + 5n}  0 {6*period + 5.1n}  {step/32/window}   {6*period + 15n}  {step/32/window}   {6*period + 15.1n}  0
+ {7*period + 5n}  0 {7*period + 5.1n}  {step/64/window}   {7*period + 15n}  {step/64/window}   {7*period + 15.1n}  0
+ {8*period + 5n}  0 {8*period + 5.1n}  {step/128/window}  {8*period + 15n}  {step/128/window}  {8*period + 15.1n}  0
+ {9*period + 5n}  0 {9*period + 5.1n}  {step/256/window}  {9*period + 15n}  {step/256/window}  {9*period + 15.1n}  0
+ {10*period + 5n} 0 {10*period + 5.1n} {step/512/window}  {10*period + 15n} {step/512/window}  {10*period + 15.1n} 0)

* delay test, 20 mV below the threshold found and then 1 mV above
vtest test 0 pwl(0 0 {11*period + 5n} 0 {11*period + 15n} -20m {12*period + 5n} -20m {12*period + 15n} 1m)

* The driver integrates the search state on cstate, down while Q is high, and
* adds it to the comparator's ideal threshold.
.subckt search q vdd rate test inp inn ideal=0 common=0.3
cstate state 0 1n
rstate state 0 1g
bstate 0 state i='1n*v(rate)*(v(q) > v(vdd)/2 ? -1 : 1)'
bp     inp_source 0 v='common + (ideal + v(state) + v(test))/2'
bn     inn_source 0 v='common - (ideal + v(state) + v(test))/2'
rp     inp_source inp 50
rn     inn_source inn 50
.ends search

xsearch_low  q_low  vdd rate test inp_low  inn_low  search ideal={-14*lsb} common={common}
xsearch_mid  q_mid  vdd rate test inp_mid  inn_mid  search ideal=0         common={common}
xsearch_high q_high vdd rate test inp_high inn_high search ideal={14*lsb}  common={common}

* ------------------------------------------------------------------------------
* Comparators on their taps
* ------------------------------------------------------------------------------
xflashclock vdd 0 latch clkb clkr flashclock

* The lowest, mid and highest comparators each get their own input driver, so
* the three searches run side by side on one ladder.
xlow  vdd 0 inp_low  inn_low  t1  t15 clkb clkr q_low  qb_low  comparator
xmid  vdd 0 inp_mid  inn_mid  t8  t8  clkb clkr q_mid  qb_mid  comparator
xhigh vdd 0 inp_high inn_high t15 t1  clkb clkr q_high qb_high comparator

* The other 12 comparators of the flash load CLKB and CLKR. Their devices on
* those nets (sizes as in the comparator) are drawn here 12 times over, with
* the far terminals at the levels they hold while the clocks move, so the
* drivers see all 15 comparators.
vrest rest_source 0 {common}
rrest rest_source rest 50
xrest_tail   rest_tail clkb vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=24
xrest_pair   0         rest rest_tail vdd sg13_lv_pmos w=3u l=1u ng=1 m=48
xrest_dummy  clkb      rest clkb vdd sg13_lv_pmos w=1.5u l=1u ng=1 m=48
xrest_reset  0         clkb 0    0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=24
xrest_hold   0         clkr 0    0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=24

* input wires
xwire_inp_low  inp_low  0 cparasitic c=30f
xwire_inn_low  inn_low  0 cparasitic c=30f
xwire_inp_mid  inp_mid  0 cparasitic c=30f
xwire_inn_mid  inn_mid  0 cparasitic c=30f
xwire_inp_high inp_high 0 cparasitic c=30f
xwire_inn_high inn_high 0 cparasitic c=30f

* encoder inputs and wire, on both latch outputs
xload_low   q_low   0 cap_cmim w=2u l=2u
xload_mid   q_mid   0 cap_cmim w=2u l=2u
xload_high  q_high  0 cap_cmim w=2u l=2u
xloadb_low  qb_low  0 cap_cmim w=2u l=2u
xloadb_mid  qb_mid  0 cap_cmim w=2u l=2u
xloadb_high qb_high 0 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(latch) v(q_low) v(q_mid) v(q_high)
+ v(xsearch_low.state) v(xsearch_mid.state) v(xsearch_high.state)
+ v(xlow.dx) v(xlow.dy) v(xmid.dx) v(xmid.dy) v(xhigh.dx) v(xhigh.dy)
tran 10p 790n 0 10n

* lowest DX or DY of the three comparators, reached at the latch edges
let lowest = vector(6)
let lowest[0] = vecmin(v(xlow.dx))
let lowest[1] = vecmin(v(xlow.dy))
let lowest[2] = vecmin(v(xmid.dx))
let lowest[3] = vecmin(v(xmid.dy))
let lowest[4] = vecmin(v(xhigh.dx))
let lowest[5] = vecmin(v(xhigh.dy))
let dip_mv = 1000*vecmin(lowest)
print dip_mv

* offsets, signed, threshold less the ideal one
let last = length(time) - 1
let offset_low_mv  = 1000*v(xsearch_low.state)[last]
let offset_mid_mv  = 1000*v(xsearch_mid.state)[last]
let offset_high_mv = 1000*v(xsearch_high.state)[last]
* The row takes one value a sample: the lowest comparator, whose references
* are furthest apart and whose sigma is the largest. The mid and highest
* comparators have rows of their own.
let offset_mv = offset_low_mv
print offset_mv
print offset_mid_mv offset_high_mv

* Delay from LATCH to Q at half supply, 1 mV above the threshold. Time below
* half supply is counted on a 10 ps grid from 1 ns before the edge. The edge
* time is written out because the control block cannot read .param values.
linearize v(vdd) v(latch) v(q_low) v(q_mid) v(q_high)
let half  = v(vdd)[0]/2
let first = floor((12.5*62.5n - 1n)/10p)
let final = first + 500
let below = v(latch)[first,final] lt half
let t_latch = mean(below)*length(below)
let below = v(q_low)[first,final] lt half
let d_low = (mean(below)*length(below) - t_latch)*10p*1e9
let below = v(q_mid)[first,final] lt half
let d_mid = (mean(below)*length(below) - t_latch)*10p*1e9
let below = v(q_high)[first,final] lt half
let d_high = (mean(below)*length(below) - t_latch)*10p*1e9
let d_pair = (d_low + d_mid + abs(d_low - d_mid))/2
let delay_ns = (d_pair + d_high + abs(d_pair - d_high))/2
print delay_ns
.endc

.end

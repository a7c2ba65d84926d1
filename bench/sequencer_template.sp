* sequencer RTL in Icarus through d_cosim, around the receive chain model and a reference chain
.include ${fixtures}

.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 10meg
ibias_ref 0 ibias_ref 10u
ribias_ref ibias_ref 0 10meg

* clock and logic inputs
vclk clk 0 pulse(0 {vdd} ${clock_delay} 0.1n 0.1n ${clock_high} ${period})
vrst_n rst_n 0 pwl(${rst_n})
ven_range en_range 0 pwl(${en_range})
vwake_load wake_load 0 pwl(${wake_load})
${wake_cycles}
bwake_code wake_code 0 v=${wake_code}

* returns, the same current into both detectors
iret 0 ret pwl(${returns})
vret ret apd 0
xbump apd in apd_bump
fret_ref 0 apd_ref vret 1
xbump_ref apd_ref in_ref apd_bump

* the sequencer
adigital [clk rst_n en_range wake_load wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3
+ wake_cycles4 wake_cycles5 wake_cycles6 wake_cycles7 mask]
+ [clk_d rst_n_d en_range_d wake_load_d wake_d0 wake_d1 wake_d2 wake_d3 wake_d4 wake_d5 wake_d6 wake_d7 mask_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
asequencer [clk_d rst_n_d en_range_d wake_load_d wake_d0 wake_d1 wake_d2 wake_d3 wake_d4 wake_d5 wake_d6 wake_d7 mask_d]
+ [ldo_en_d stop_en_d ready_d] sequencer
* The kit's gate models carry no delay, so the output delay stands in for clock to output, and READY
* falls here with the mask rather than a delay line after it.
.model sequencer d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=0.3n
aanalog [ldo_en_d stop_en_d ready_d] [ldo_en stop_en ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* the chain under test, and a reference that is never masked
nrx in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl chain
vldo_en_ref ldo_en_ref 0 pwl(0 0 10n 0 10.1n {vdd})
nrx_ref in_ref ibias_ref vdd 0 vdd ldo_en_ref vdd stop_ref mask_ref ovl_ref chain
.model chain amprel_rx_model

.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(rst_n) v(en_range) v(wake_load) v(wake_code) v(ldo_en) v(stop_en) v(mask) v(ready) v(stop)
+ i(vret) v(ldo_en_ref) v(mask_ref) v(stop_ref)
tran ${step} ${finish}
let vdd = v(vdd)
let clk = v(clk)
let rst_n = v(rst_n)
let en_range = v(en_range)
let wake_load = v(wake_load)
let wake_code = v(wake_code)
let ldo_en = v(ldo_en)
let stop_en = v(stop_en)
let mask = v(mask)
let ready = v(ready)
let stop = v(stop)
let iret = i(vret)
let ldo_en_ref = v(ldo_en_ref)
let mask_ref = v(mask_ref)
let stop_ref = v(stop_ref)
wrdata sequencer.txt vdd clk rst_n en_range wake_load wake_code ldo_en stop_en mask ready stop iret ldo_en_ref mask_ref stop_ref
.endc
.end

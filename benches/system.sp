Orgion self-test: sequencer through d_cosim, whole channel on transistors, 100 nA of leakage
.include "../circuits/orgion.spice"
.include "fixture.spice"
.include "operating_point.spice"
.param ileak=100n

* Microcontroller side at 1.2 V, through 1 kOhm with 2 ns edges
vclk clk_source 0 pulse(0 {vdd_logic} 50n 2n 2n 48n 100n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 300n 0 302n {vdd_logic})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 7u 0 7.002u {vdd_logic} 7.3u {vdd_logic} 7.302u 0)
rstart start_source start 1k
vpeak_reset_in peak_reset_in_source 0 pwl(0 0 0.5u 0 0.502u {vdd_logic} 2u {vdd_logic} 2.002u 0)
rpeak_reset_in peak_reset_in_source peak_reset_in 1k
rinject_in inject_in 0 1k
cclk clk 0 5f
crst rst_n 0 5f
cstart start 0 5f
cpeak_reset_in peak_reset_in 0 5f

* channel pins
vstep_source vstep_source 0 0.8
rstep vstep_source vstep 1k
vhold hold 0 0
* The microcontroller's threshold: PEAK after a reset with no event, plus 20 fC at 8 mV/fC, sampled at
* 5.9 us and held. This is a model of the microcontroller and its DAC, not of the channel.
bthreshold threshold_track 0 v = v(peak) + 20*8m
sthreshold threshold_track threshold_hold sample 0 sample_switch
vsample sample 0 pwl(0 1 5.9u 1 5.901u 0)
.model sample_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
cthreshold threshold_hold 0 10p
rth threshold_hold vth 1k

* sequencer, compiled by make logic
.model input_bridge adc_bridge(in_low={0.3*vdd_logic} in_high={0.7*vdd_logic} rise_delay=1n fall_delay=1n)
.model output_bridge dac_bridge(out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n)
.model sequencer_image d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"])
ainputs [clk rst_n start peak_reset_in inject_in hit] [clk_d rst_n_d start_d peak_reset_in_d inject_in_d hit_d] input_bridge
asequencer [clk_d rst_n_d start_d peak_reset_in_d inject_in_d hit_d] [reset_d inject_d done_d pass_d count3_d count2_d count1_d count0_d] sequencer_image
aoutputs [reset_d inject_d done_d pass_d count3_d count2_d count1_d count0_d] [reset_drive inject_drive done pass count3 count2 count1 count0] output_bridge

* standard-cell output impedance into the channel's level shifters
rreset_drive reset_drive reset 1k
rinject_drive inject_drive inject 1k

.control
* Should the DC operating point fail, the transient one is kept to 20 us, because the sequencer's bridges
* make it slow. The post's settle check judges whether the channel rests before the sequencer's first peak
* reset, whose edges kick SHAPE less than a microsecond before the injection.
optran 1 1 1 100n 20u 0
save v(vddl) v(xdut.inject_hv) v(reset) v(vdd) v(hit) v(done) v(pass) v(count3) v(count2) v(count1) v(count0) v(xdut.shape) v(peak) v(vth) @n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids]
tran 5n 100u 0 10n
let boost = abs(@n.xdut.xcore.xamp.xmtb.nsg13_hv_pmos[ids])
settype notype boost
write system.raw v(vdd) v(xdut.inject_hv) v(reset) v(xdut.shape) boost v(peak) v(vth)

let n = length(time) - 1
let threshold = v(vth)[n]
let half_vdd = v(vdd)[n]/2
let half_vddl = v(vddl)[n]/2
let above = v(xdut.inject_hv) gt half_vdd
let rising = above[1,n] * (1 - above[0,n-1])
let fired = floor(mean(rising)*length(rising) + 0.5)
let counted = 8*(v(count3)[n] gt half_vddl) + 4*(v(count2)[n] gt half_vddl) + 2*(v(count1)[n] gt half_vddl) + (v(count0)[n] gt half_vddl)
let count_error = abs(counted - fired)
let done_level = v(done)[n] gt half_vddl
let pass_level = v(pass)[n] gt half_vddl
print threshold fired counted count_error done_level pass_level
.endc
.end

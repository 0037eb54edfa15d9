Orgion sequencer in ngspice through d_cosim, behind the level shifters
.include "../circuits/level_up.spice"
.include "../circuits/level_down.spice"

* Supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}

* Microcontroller side at 1.2 V, through 1 kOhm with 2 ns edges
Vclk clk_src 0 pulse(0 {vdd_logic} 50n 2n 2n 48n 100n)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 300n 0 302n {vdd_logic})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 1u 0 1.002u {vdd_logic} 1.3u {vdd_logic} 1.302u 0)
Rstart start_src start 1k
Rpeak_reset_in peak_reset_in 0 1k
Rinject_in inject_in 0 1k
Cclk clk 0 5f
Crst rst_n 0 5f
Cstart start 0 5f

* Sequencer, compiled by the logic-cosim make target
.model input_bridge adc_bridge(in_low={0.3*vdd_logic} in_high={0.7*vdd_logic} rise_delay=1n fall_delay=1n)
.model output_bridge dac_bridge(out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n)
.model sequencer_image d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"])

Ainputs [clk rst_n start peak_reset_in inject_in hit] [clk_d rst_n_d start_d peak_reset_in_d inject_in_d hit_d] input_bridge
Aseq [clk_d rst_n_d start_d peak_reset_in_d inject_in_d hit_d] [peak_reset_d inject_d done_d pass_d count3_d count2_d count1_d count0_d] sequencer_image
Aoutputs [peak_reset_d inject_d done_d pass_d count3_d count2_d count1_d count0_d] [peak_reset_drv inject_drv done pass count3 count2 count1 count0] output_bridge

* Standard-cell output impedance into the level shifters
Rpeak_reset peak_reset_drv peak_reset 1k
Rinject inject_drv inject 1k

* Level shifters
Xup_reset vdd vddl 0 peak_reset reset_hv level_up
Xup_inject vdd vddl 0 inject inject_hv level_up
Xdown_hit vdd vddl 0 hit_hv hit level_down

* Switch gates of the peak hold reset and the injector
Creset_hv reset_hv 0 20f
Cinject_hv inject_hv 0 20f

* Discriminator stand-in
* A CR edge detector with two VDD inverters gives one HIT pulse of about
* 350 ns on each rising INJECT, about as long as a shaped pulse stays over threshold.
Cedge inject_hv edge 100f
Redge edge 0 5Meg
XMsp1 edge_b edge vdd vdd sg13_hv_pmos w=1u l=0.5u
XMsn1 edge_b edge 0 0 sg13_hv_nmos w=0.5u l=0.5u
XMsp2 hit_hv edge_b vdd vdd sg13_hv_pmos w=1u l=0.5u
XMsn2 hit_hv edge_b 0 0 sg13_hv_nmos w=0.5u l=0.5u
Chit_hv hit_hv 0 10f

.control
save v(vdd) v(vddl) v(inject_hv) v(reset_hv) v(hit) v(done) v(pass) v(count3) v(count2) v(count1) v(count0)
tran 2n 95u 0 10n

* Injections fired, as rising INJECT edges seen by the channel
let n = length(time) - 1
let half_vdd = v(vdd)[0]/2
let half_vddl = v(vddl)[0]/2
let above = v(inject_hv) gt half_vdd
let rising = above[1,n] * (1 - above[0,n-1])
let fired = floor(mean(rising)*length(rising) + 0.5)
let hit_high = v(hit) gt half_vddl
let hit_rising = hit_high[1,n] * (1 - hit_high[0,n-1])
let hits_seen = floor(mean(hit_rising)*length(hit_rising) + 0.5)

* Count held by the sequencer at the end
let counted = 8*(v(count3)[n] gt half_vddl) + 4*(v(count2)[n] gt half_vddl) + 2*(v(count1)[n] gt half_vddl) + (v(count0)[n] gt half_vddl)
let count_error = abs(fired - counted)
let done_level = v(done)[n] gt half_vddl
let pass_level = v(pass)[n] gt half_vddl
print fired hits_seen counted count_error done_level pass_level
.endc
.end

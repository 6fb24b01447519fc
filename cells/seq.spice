* Test sequencer, co-simulated
.subckt seq clk enable cmp bias_hi force_en sel0 sel1 sel2 sel3 scan_out vdd vss

* read the logic levels at half the supply
aseq_in [clk enable cmp bias_hi] [clk_d enable_d cmp_d bias_d] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* run the RTL in Verilator
* The deck gives the model seq_logic, because only deck text can name the library by the
* project's root. d_cosim takes each bracket most significant bit first.
aseq [clk_d enable_d cmp_d bias_d] [force_d sel3_d sel2_d sel1_d sel0_d scan_d] seq_logic

* drive the glue's buffers
aseq_out [force_d sel3_d sel2_d sel1_d sel0_d scan_d] [force_en sel3 sel2 sel1 sel0 scan_out] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends seq

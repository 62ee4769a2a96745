* sequencer as RTL in Icarus through d_cosim, kit buffers on its outputs

* the vvp file is made by 'make sequencer-cosim'; sign-off replaces $ROOT with the project root
.subckt sequencer pd clk ota_en bias_en ota_on hold ready vddd vss

* pins into the logic
ainputs [pd clk ota_en] [pd_logic clk_logic ota_en_logic] sequencer_inputs
.model sequencer_inputs adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* rtl
alogic [pd_logic clk_logic ota_en_logic] [bias_en_logic ota_on_logic hold_logic ready_logic] sequencer_rtl
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"] delay=1p)

* levels out of the logic
* XSPICE bridges default to 1 ns of delay and edge, so both are set here. The
* buffers make the edges that the analog blocks see.
aoutputs [bias_en_logic ota_on_logic hold_logic ready_logic] [bias_en_drive ota_on_drive hold_drive ready_drive] sequencer_outputs
.model sequencer_outputs dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=20p t_fall=20p)

* output buffers
xbias_en_buffer bias_en bias_en_drive vddd vss sg13g2_buf_2
xota_on_buffer ota_on ota_on_drive vddd vss sg13g2_buf_2
xhold_buffer hold hold_drive vddd vss sg13g2_buf_2
xready_buffer ready ready_drive vddd vss sg13g2_buf_2

.ends sequencer

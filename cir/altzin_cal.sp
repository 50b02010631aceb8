.subckt altzin_cal_io CLKO ENO DEC CMP_D CHOP_D TRK_D RST_D DONE_D D6 D5 D4 D3 D2 D1 D0

* INPUT BRIDGES
ainput [DEC ENO CLKO] [dec_bit en_bit clk_bit] cal_input
.model cal_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* LOGIC
* Port order follows the wrapper vectors, most significant bit first:
* {dec, en, clk} in and {cmp, done, rst, trk, chop, dac[6:0]} out.
alogic [dec_bit en_bit clk_bit]
+ [cmp_bit done_bit rst_bit trk_bit chop_bit code6 code5 code4 code3 code2 code1 code0] cal_logic
* The logic answers 20 ns after a CLK edge. With 1 ns the answer could fall
* behind the analog time point at which the bridge saw the edge, and the
* transient then stopped with a time step too small.
.model cal_logic d_cosim simulation="$ROOT/build/altzin_cal_cosim.so" delay=20n

* OUTPUT BRIDGES
aoutput [cmp_bit done_bit rst_bit trk_bit chop_bit code6 code5 code4 code3 code2 code1 code0]
+ [CMP_D DONE_D RST_D TRK_D CHOP_D D6 D5 D4 D3 D2 D1 D0] cal_output
.model cal_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=3n t_fall=3n

.ends

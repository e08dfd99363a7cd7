.subckt ambsar vdda vddd vss iin iref clk rst_n trim0 trim1 trim2 trim3 trim4 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid
xcore vdda vddd vss iin iref trim0 trim1 trim2 trim3 trim4 trkl rstl b0l b1l b2l b3l b4l b5l b6l b7l cmp ambsar_core

* logic: the sar register through d_cosim; the bench defines the model ambsar_logic
aclk [clk cmp rst_n] [clkd cmpd rst_nd] ambsar_in
alogic [rst_nd cmpd clkd] [validd d7 d6 d5 d4 d3 d2 d1 d0 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0 rstd trkd] ambsar_logic
aout [validd d7 d6 d5 d4 d3 d2 d1 d0 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0 rstd trkd]
+ [valid dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 b7l b6l b5l b4l b3l b2l b1l b0l rstl trkl] ambsar_out
* thresholds at 30 and 70 % of vddd, and 0.5 ns edges, as the standard cells would give
.model ambsar_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model ambsar_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.5n t_fall=0.5n
.ends ambsar

* the analog part: leaf blocks, drivers and wire loads, with the logic's nets as ports
.subckt ambsar_core vdda vddd vss iin iref trim0 trim1 trim2 trim3 trim4 trkl rstl b0l b1l b2l b3l b4l b5l b6l b7l cmp

xiunit vdda vddd vss iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
xdac vdda vss itr itr vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump ambsar_dac
xth vdda vss iin x vbn vcasn smp smpn trk trkn hld hldn ambsar_th
xcmp vdda vss x rst rstn cmp ambsar_cmp
xdrv vdda vddd vss trkl rstl b0l b1l b2l b3l b4l b5l b6l b7l smp smpn trk trkn hld hldn rst rstn b0 b1 b2 b3 b4 b5 b6 b7
+ b0n b1n b2n b3n b4n b5n b6n b7n ambsar_drv

* estimated wire loads between blocks (the DAC is drawn: nets wholly inside it carry their extracted capacitance)
cwx x vss 100f
cwitr itr vss 50f
cwvbn vbn vss 150f
cwvcasn vcasn vss 150f
cwcmp cmp vss 10f
cwsmp smp vss 15f
cwsmpn smpn vss 15f
cwtrk trk vss 15f
cwtrkn trkn vss 15f
cwhld hld vss 15f
cwhldn hldn vss 15f
cwrst rst vss 10f
cwrstn rstn vss 10f
cwb0 b0 vss 20f
cwb1 b1 vss 20f
cwb2 b2 vss 20f
cwb3 b3 vss 20f
cwb4 b4 vss 20f
cwb5 b5 vss 20f
cwb6 b6 vss 20f
cwb7 b7 vss 20f
cwb0n b0n vss 20f
cwb1n b1n vss 20f
cwb2n b2n vss 20f
cwb3n b3n vss 20f
cwb4n b4n vss 20f
cwb5n b5n vss 20f
cwb6n b6n vss 20f
cwb7n b7n vss 20f
.ends ambsar_core

ambsar_drv edges and phase order
.param tclk=250n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtrk trkl 0 pulse(0 {vddd} 100n 1n 1n 500n 1u)
vrst rstl 0 pulse(0 {vddd} 50n 1n 1n 125n 250n)
vb7 b7l 0 pulse(0 {vddd} 700n 1n 1n 250n 1u)
vb0 b0l 0 0
vb1 b1l 0 0
vb2 b2l 0 0
vb3 b3l 0 0
vb4 b4l 0 0
vb5 b5l 0 0
vb6 b6l 0 0
xd vdda vddd 0 trkl rstl b0l b1l b2l b3l b4l b5l b6l b7l smp smpn trk trkn hld hldn rst rstn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n ambsar_drv
* switch gates as loads
csmp smp 0 50f
csmpn smpn 0 50f
ctrk trk 0 50f
ctrkn trkn 0 50f
chld hld 0 50f
chldn hldn 0 50f
crst rst 0 30f
crstn rstn 0 30f
cb7 b7 0 100f
cb7n b7n 0 100f
.control
set num_threads=1
tran 0.05n 2u
* the track-and-hold and reset phases swing on vdda, the dac's bits on vddd
let hv = v(vdda)[0]/2
let lo = v(vdda)[0]*0.1
let hi = v(vdda)[0]*0.9
let hvd = v(vddd)[0]/2
let lod = v(vddd)[0]*0.1
let hid = v(vddd)[0]*0.9
* track to hold at 600 ns: smp falls, then hld rises as trk falls
meas tran t_smp_fall when v(smp)=hv fall=1 from=500n
meas tran t_hld_rise when v(hld)=hv rise=1 from=500n
meas tran t_trk_fall when v(trk)=hv fall=1 from=500n
* hold to track at 1100 ns: trk rises, then hld falls, then smp rises
meas tran t_trk_rise when v(trk)=hv rise=1 from=1000n
meas tran t_hld_fall when v(hld)=hv fall=1 from=1000n
meas tran t_smp_rise when v(smp)=hv rise=1 from=1000n
let gap_smp_hld_ns = (t_hld_rise - t_smp_fall)*1e9
let gap_hld_trk_ns = (t_trk_fall - t_hld_rise)*1e9
meas tran t_trk_off when v(trk)=lo fall=1 from=500n
meas tran t_hld_on when v(hld)=lo rise=1 from=500n
let overlap_drain_ns = (t_trk_off - t_hld_on)*1e9
let gap_trk_hld_ns = (t_hld_fall - t_trk_rise)*1e9
let gap_hld_smp_ns = (t_smp_rise - t_hld_fall)*1e9
* make before break on the msb at 700 ns and 950 ns
meas tran t_b7_rise when v(b7)=hvd rise=1
meas tran t_b7n_fall when v(b7n)=hvd fall=1
meas tran t_b7n_rise when v(b7n)=hvd rise=1
meas tran t_b7_fall when v(b7)=hvd fall=1
let overlap_on_ns = (t_b7n_fall - t_b7_rise)*1e9
let overlap_off_ns = (t_b7_fall - t_b7n_rise)*1e9
meas tran b7_rise_s trig v(b7) val=lod rise=1 targ v(b7) val=hid rise=1
meas tran smp_fall_s trig v(smp) val=hi fall=1 targ v(smp) val=lo fall=1
meas tran rst_rise_s trig v(rst) val=lo rise=1 targ v(rst) val=hi rise=1
meas tran rstn_fall_s trig v(rstn) val=hi fall=1 targ v(rstn) val=lo fall=1
meas tran t_rst_rise when v(rst)=hv rise=1 from=280n
meas tran t_rstn_fall when v(rstn)=hv fall=1 from=280n
let edge_ns = max(max(b7_rise_s, smp_fall_s), max(rst_rise_s, rstn_fall_s))*1e9
let rst_skew_ns = abs(t_rstn_fall - t_rst_rise)*1e9
meas tran iavgd avg i(vddd) from=0 to=2u
meas tran iavga avg i(vdda) from=0 to=2u
let idd_ua = -(iavgd + iavga)*1e6
print gap_smp_hld_ns gap_hld_trk_ns overlap_drain_ns gap_trk_hld_ns gap_hld_smp_ns overlap_on_ns overlap_off_ns edge_ns rst_skew_ns idd_ua
.endc
.end

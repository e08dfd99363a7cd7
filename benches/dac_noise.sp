ambsar dac noise: the full-scale current's noise at x, integrated from 100 hz to the comparator's 4 mhz, by group
* iunit and dac as in the model bench's dac deck: word 16, every bit to x, x held at the comparator's point
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 2u
rref vdda iref 1g
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vddd}
xiunit vdda vddd 0 iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
xdac vdda 0 itr itr vbn vcasn vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0 0 x dump ambsar_dac
vx x 0 {0.5*vdd} ac 1
* the current at x through 1 ohm
hsense sense 0 vx 1
.option noopiter
.control
set num_threads=1
op
noise v(sense) vx dec 10 100 4e6 1
set n = onoise_total.m.xiunit
set p = onoise_total.m.xdac
let base = 0
let base = base + {$n}.xo_1.msky130_fd_pr__nfet_01v8^2 + {$n}.xo_2.msky130_fd_pr__nfet_01v8^2 + {$n}.xo_3.msky130_fd_pr__nfet_01v8^2
let reference = 0
let reference = reference + {$n}.xr_1.msky130_fd_pr__nfet_01v8^2 + {$n}.xr_2.msky130_fd_pr__nfet_01v8^2 + {$n}.xr_3.msky130_fd_pr__nfet_01v8^2
let split = 0
let split = split + {$n}.xf_1.msky130_fd_pr__nfet_01v8^2 + {$n}.xf_2.msky130_fd_pr__nfet_01v8^2 + {$n}.xf_3.msky130_fd_pr__nfet_01v8^2 + {$n}.xfc.msky130_fd_pr__nfet_01v8^2
let split = split + {$n}.xpf.msky130_fd_pr__pfet_01v8^2 + {$n}.xps.msky130_fd_pr__pfet_01v8^2 + {$n}.xsd.msky130_fd_pr__nfet_01v8^2 + {$n}.xt0.msky130_fd_pr__nfet_01v8^2
let split = split + {$n}.xt1.msky130_fd_pr__nfet_01v8^2 + {$n}.xt2.msky130_fd_pr__nfet_01v8^2 + {$n}.xt3.msky130_fd_pr__nfet_01v8^2 + {$n}.xt4.msky130_fd_pr__nfet_01v8^2
let iunit_bias = 0
let iunit_bias = iunit_bias + {$n}.xrc.msky130_fd_pr__nfet_01v8^2 + {$n}.xoc.msky130_fd_pr__nfet_01v8^2 + {$n}.xpd.msky130_fd_pr__pfet_01v8_lvt^2 + {$n}.xpb.msky130_fd_pr__pfet_01v8_lvt^2
let iunit_bias = iunit_bias + {$n}.xpc.msky130_fd_pr__pfet_01v8_lvt^2 + {$n}.xbc.msky130_fd_pr__nfet_01v8^2 + {$n}.xbd.msky130_fd_pr__nfet_01v8^2 + {$n}.xbk.msky130_fd_pr__nfet_01v8^2
let iunit_bias = iunit_bias + {$n}.xk_1.msky130_fd_pr__nfet_01v8^2 + {$n}.xk_2.msky130_fd_pr__nfet_01v8^2 + {$n}.xk_3.msky130_fd_pr__nfet_01v8^2
let dac_reference = 0
let dac_reference = dac_reference + {$p}.xr0_1.xa.msky130_fd_pr__pfet_01v8^2 + {$p}.xr0_2.xa.msky130_fd_pr__pfet_01v8^2 + {$p}.xr0_3.xa.msky130_fd_pr__pfet_01v8^2 + {$p}.xr0_4.xa.msky130_fd_pr__pfet_01v8^2
let dac_reference = dac_reference + {$p}.xr0_1.xb.msky130_fd_pr__pfet_01v8^2 + {$p}.xr0_2.xb.msky130_fd_pr__pfet_01v8^2 + {$p}.xr0_3.xb.msky130_fd_pr__pfet_01v8^2 + {$p}.xr0_4.xb.msky130_fd_pr__pfet_01v8^2
let dac_reference = dac_reference + {$p}.xrc_1.msky130_fd_pr__pfet_01v8_lvt^2 + {$p}.xrc_2.msky130_fd_pr__pfet_01v8_lvt^2 + {$p}.xrc_3.msky130_fd_pr__pfet_01v8_lvt^2 + {$p}.xrc_4.msky130_fd_pr__pfet_01v8_lvt^2
let follower = 0
let follower = follower + {$p}.xf.msky130_fd_pr__nfet_01v8_lvt^2 + {$p}.xfs1.msky130_fd_pr__nfet_01v8^2 + {$p}.xfs2.msky130_fd_pr__nfet_01v8^2 + {$p}.xsn.msky130_fd_pr__nfet_01v8^2
let follower = follower + {$p}.xsm.msky130_fd_pr__pfet_01v8^2 + {$p}.xpb.msky130_fd_pr__pfet_01v8^2 + {$p}.xpbd.msky130_fd_pr__nfet_01v8^2
let rest = onoise_total^2 - base - reference - split - iunit_bias - dac_reference - follower
let dac_noise_na = 1e9*onoise_total
let dac_noise_lsb = onoise_total/200e-9
echo "dac_noise_na = $&dac_noise_na"
echo "dac_noise_lsb = $&dac_noise_lsb"
* each group's rms share in na and its part of the noise power in percent; rest is every other device,
* mostly the bits' own stage-1 and stage-2 units
let share = 1e9*sqrt(base)
let part = 100*base/onoise_total^2
echo "noise_base_na = $&share"
echo "noise_base_pct = $&part"
let share = 1e9*sqrt(reference)
let part = 100*reference/onoise_total^2
echo "noise_reference_na = $&share"
echo "noise_reference_pct = $&part"
let share = 1e9*sqrt(split)
let part = 100*split/onoise_total^2
echo "noise_split_na = $&share"
echo "noise_split_pct = $&part"
let share = 1e9*sqrt(iunit_bias)
let part = 100*iunit_bias/onoise_total^2
echo "noise_iunit_bias_na = $&share"
echo "noise_iunit_bias_pct = $&part"
let share = 1e9*sqrt(dac_reference)
let part = 100*dac_reference/onoise_total^2
echo "noise_dac_reference_na = $&share"
echo "noise_dac_reference_pct = $&part"
let share = 1e9*sqrt(follower)
let part = 100*follower/onoise_total^2
echo "noise_follower_na = $&share"
echo "noise_follower_pct = $&part"
let share = 1e9*sqrt(rest)
let part = 100*rest/onoise_total^2
echo "noise_rest_na = $&share"
echo "noise_rest_pct = $&part"
.endc
.end

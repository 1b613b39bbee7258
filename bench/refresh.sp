* ramp refresh: starts and auto-zero refreshes at -0.4 and +0.4 V, then 8 steps up
.include ../netlist/ramp_top.spice
.include stimulus.inc
.include settled.inc
.option klu

* The first reset starts from the settled reset state of the corner (bench/settled.inc), so 3 cycles
* do, as in a running part. The crossings, whose corners that state does not cover, pass
* reset_cycles=24.
.param reset_cycles=3
.csparam reset_cycles={reset_cycles}
.param vstart=-0.4 vstart_late=0.4 preset_move={(reset_cycles+4)*1u}

* controls launched at CLK falling edges, with R = reset_cycles: reset at -0.4 V 0 to R - 1, hold R,
* refresh R + 1 and R + 2, hold R + 3, reset at +0.4 V R + 4 to R + 6, hold R + 7, refresh R + 8 and
* R + 9, hold R + 10, steps R + 11 to R + 18, hold R + 19
.param r0={reset_cycles*1u}
VRST rst_s 0 pwl(0 {vdd} {r0} {vdd} {r0+1n} 0 {r0+4u} 0 {r0+4.001u} {vdd} {r0+7u} {vdd} {r0+7.001u} 0)
VAZ az_s 0 pwl(0 {vdd} {r0} {vdd} {r0+1n} 0 {r0+1u} 0 {r0+1.001u} {vdd} {r0+3u} {vdd} {r0+3.001u} 0
+ {r0+4u} 0 {r0+4.001u} {vdd} {r0+7u} {vdd} {r0+7.001u} 0 {r0+8u} 0 {r0+8.001u} {vdd} {r0+10u} {vdd}
+ {r0+10.001u} 0)
VSTEP step_s 0 pwl(0 0 {r0+11u} 0 {r0+11.001u} {vdd} {r0+19u} {vdd} {r0+19.001u} 0)
VUP up_s 0 {vdd}

* threshold probes, one pair a switch with its finger and its channel on the VCM level
VPROBE probe 0 0.9
XPROBE_AZA_N probe probe probe vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPROBE_AZA_P probe probe probe vddb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPROBE_AZS_N probe probe probe vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPROBE_AZS_P probe probe probe vddb sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPROBE_RUN_N probe probe probe vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPROBE_RUN_P probe probe probe vddb sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.control
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
save v(xdut.aza) v(xdut.azab) v(xdut.azs) v(xdut.azsb) v(xdut.run) v(xdut.runb)
save @m.xprobe_aza_n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xprobe_aza_p.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xprobe_azs_n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xprobe_azs_p.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xprobe_run_n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xprobe_run_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let r0 = reset_cycles
let tstop = (r0 + 20)*1u
tran 1n $&tstop 0 100n
let vd = v(outp) - v(outn)
let vs = v(xdut.sp) - v(xdut.sn)

* summing-node offset late in phi1 of each hold cycle after a release
* A failed measure keeps an old value, so each offset starts out of range and is only printed once set.
let start_low = 1
let refresh_low = 1
let start_high = 1
let refresh_high = 1
let t_start_low = (r0 + 0.99)*1u
let t_refresh_low = (r0 + 3.99)*1u
let t_start_high = (r0 + 7.99)*1u
let t_refresh_high = (r0 + 10.99)*1u
meas tran start_low find vs at=$&t_start_low
meas tran refresh_low find vs at=$&t_refresh_low
meas tran start_high find vs at=$&t_start_high
meas tran refresh_high find vs at=$&t_refresh_high
let offsets = vector(4)
let offsets[0] = start_low
let offsets[1] = refresh_low
let offsets[2] = start_high
let offsets[3] = refresh_high
if maximum(abs(offsets)) > 0.1
  echo "offset measure failed"
  quit 1
end
let offsets = offsets*1e6
let start_low_offset_uv = offsets[0]
let refresh_low_offset_uv = offsets[1]
let start_high_offset_uv = offsets[2]
let refresh_high_offset_uv = offsets[3]
let offset_spread_uv = maximum(offsets) - minimum(offsets)
echo "start_low_offset_uv = $&start_low_offset_uv"
echo "refresh_low_offset_uv = $&refresh_low_offset_uv"
echo "start_high_offset_uv = $&start_high_offset_uv"
echo "refresh_high_offset_uv = $&refresh_high_offset_uv"
echo "offset_spread_uv = $&offset_spread_uv"

* held level late in phi1 of cycles R + 11 to R + 19, in uV from the first
let t_first = (r0 + 11.99)*1u
meas tran first find vd at=$&t_first
echo "# held differential output in uV relative to the first step cycle" > levels.txt
let k = r0 + 11
while k <= r0 + 19
  let tk = (k + 0.99)*1u
  meas tran level find vd at=$&tk
  let rel = (level - first)*1e6
  let index = k - r0 - 11
  echo "after $&index $&rel" >> levels.txt
  let k = k + 1
end

* release crossings at the switch gates
* An NMOS gate crosses where the device with its channel on VCM turns on or off, VCM plus its
* threshold, and a PMOS gate VCM less its threshold. Each crossing starts out of range, so one that
* is not found is refused by the post script.
let vth = vector(6)
let vth[0] = @m.xprobe_aza_n.msky130_fd_pr__nfet_01v8_lvt[vth][0]
let vth[1] = @m.xprobe_aza_p.msky130_fd_pr__pfet_01v8_lvt[vth][0]
let vth[2] = @m.xprobe_azs_n.msky130_fd_pr__nfet_01v8_lvt[vth][0]
let vth[3] = @m.xprobe_azs_p.msky130_fd_pr__pfet_01v8_lvt[vth][0]
let vth[4] = @m.xprobe_run_n.msky130_fd_pr__nfet_01v8_lvt[vth][0]
let vth[5] = @m.xprobe_run_p.msky130_fd_pr__pfet_01v8_lvt[vth][0]
let aza_level = 0.9 + abs(vth[0])
let azab_level = 0.9 - abs(vth[1])
let azs_level = 0.9 + abs(vth[2])
let azsb_level = 0.9 - abs(vth[3])
let run_level = 0.9 + abs(vth[4])
let runb_level = 0.9 - abs(vth[5])
echo "# release crossings: release, line, gate level in V, crossing time in ns after the CLK rise" > release.txt
let releases = vector(4)
let releases[0] = r0 + 0.5
let releases[1] = r0 + 3.5
let releases[2] = r0 + 7.5
let releases[3] = r0 + 10.5
let r = 0
while r < 4
  let t0 = releases[r]*1u
  let t1 = t0 + 200n
  let t_cross = -1
  meas tran t_cross when v(xdut.aza)=$&aza_level fall=1 from=$&t0 to=$&t1
  let t_ns = (t_cross - t0)*1e9
  echo "$&r aza $&aza_level $&t_ns" >> release.txt
  let t_cross = -1
  meas tran t_cross when v(xdut.azab)=$&azab_level rise=1 from=$&t0 to=$&t1
  let t_ns = (t_cross - t0)*1e9
  echo "$&r azab $&azab_level $&t_ns" >> release.txt
  let t_cross = -1
  meas tran t_cross when v(xdut.azs)=$&azs_level fall=1 from=$&t0 to=$&t1
  let t_ns = (t_cross - t0)*1e9
  echo "$&r azs $&azs_level $&t_ns" >> release.txt
  let t_cross = -1
  meas tran t_cross when v(xdut.azsb)=$&azsb_level rise=1 from=$&t0 to=$&t1
  let t_ns = (t_cross - t0)*1e9
  echo "$&r azsb $&azsb_level $&t_ns" >> release.txt
  let t_cross = -1
  meas tran t_cross when v(xdut.run)=$&run_level rise=1 from=$&t0 to=$&t1
  let t_ns = (t_cross - t0)*1e9
  echo "$&r run $&run_level $&t_ns" >> release.txt
  let t_cross = -1
  meas tran t_cross when v(xdut.runb)=$&runb_level fall=1 from=$&t0 to=$&t1
  let t_ns = (t_cross - t0)*1e9
  echo "$&r runb $&runb_level $&t_ns" >> release.txt
  let r = r + 1
end
.endc
.end

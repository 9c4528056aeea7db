mellowpass headroom bench
* -----------------------------------------------------------------------------
* headroom.sp
* Saturation margin of every device of the four cells
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

VSP   SP VCMS 0
VSN   SN VCMS 0

.control
set num_threads=1
print bw50
op

* ---- vds - vdsat of every MOS ------------------------------------------------
* Device probes need the schematic's instance names, so this bench runs with
* the schematic of gm_cell only. The mode switches work in triode and are left
* out. In the 50 kHz mode XT2 to XT4 carry no current, and XL1 and XL3 are the
* source halves of the series loads, whose saturation is that of XL2 and XL4.
set devices = ( xota.xm1.msky130_fd_pr__nfet_01v8_lvt xota.xm2.msky130_fd_pr__nfet_01v8_lvt xota.xt1.msky130_fd_pr__nfet_01v8 xota.xl2.msky130_fd_pr__pfet_01v8_lvt xota.xl4.msky130_fd_pr__pfet_01v8_lvt xcm.xa1.msky130_fd_pr__nfet_01v8_lvt xcm.xa2.msky130_fd_pr__nfet_01v8_lvt xcm.xb1.msky130_fd_pr__nfet_01v8_lvt xcm.xb2.msky130_fd_pr__nfet_01v8_lvt xcm.xta1.msky130_fd_pr__nfet_01v8 xcm.xta2.msky130_fd_pr__nfet_01v8 xcm.xtb1.msky130_fd_pr__nfet_01v8 xcm.xtb2.msky130_fd_pr__nfet_01v8 xcm.xdc1.msky130_fd_pr__pfet_01v8_lvt xcm.xdc2.msky130_fd_pr__pfet_01v8_lvt xcm.xdx1.msky130_fd_pr__pfet_01v8_lvt xcm.xdx2.msky130_fd_pr__pfet_01v8_lvt xd.msky130_fd_pr__nfet_01v8 )
if bw50 < 0.5
set devices = ( $devices xota.xt2.msky130_fd_pr__nfet_01v8 xota.xt3.msky130_fd_pr__nfet_01v8 xota.xt4.msky130_fd_pr__nfet_01v8 xota.xl1.msky130_fd_pr__pfet_01v8_lvt xota.xl3.msky130_fd_pr__pfet_01v8_lvt )
end
foreach cell xg1 xg2 xg3 xg4
foreach device $devices
set path = "m.xdut.xcore.{$cell}.{$device}"
let margin_mv = 1000 * (abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
echo "device $path"
print margin_mv
end
end

* ---- levels ------------------------------------------------------------------
let vcmfb_v = v(xdut.lg1)
let outcm_v = (v(outp) + v(outn)) / 2
print vcmfb_v outcm_v
.endc
.end

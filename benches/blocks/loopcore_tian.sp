core loop with an ideal divider, Tian's injection
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_track.spice
.include cells/shrivo_pass.spice
* one copy of the loop; keep the load and output capacitor outside, so that alter reaches them
.subckt core vin vout fbd fbin vea vg
XEA vin 0 vin ibea ref ss fbin vea shrivo_ea
IBEA ibea 0 1u
XBUF vin 0 vin ibbuf vea vg shrivo_buf
IBBUF ibbuf 0 1u
XTR vin vg vea vin shrivo_track
* the replica's drain on vout, where the limiter holds it
XP vin vg vout vout shrivo_pass
* ideal divider, C_ff estimate
RTOP vout fbd 120k
RBOT fbd 0 240k
CFF vout fbd 0.5p
* wire estimates
CWG vg 0 0.1p
CWE vea 0 0.05p
CWF fbin 0 0.05p
VREF ref 0 1.2
* ss parked at vin
VSS ss vin 0
.ends core
VIN vin 0 dc {vdd} ac 0
* two copies, so one .ac gives both of Tian's injections; the break at fb keeps the loading
* copy a: voltage injection
XA vin vouta fbda fbina veaa vga core
VPA fbda fbina dc 0 ac 1
ILA vouta 0 dc 1m
RESRA vouta ca 0.005
COUTA ca 0 1u
* copy b: current injection
XB vin voutb fbdb fbinb veab vgb core
VPB fbdb fbinb dc 0 ac 0
IPB 0 fbinb dc 0 ac 1
ILB voutb 0 dc 1m
RESRB voutb cb 0.005
COUTB cb 0 1u
.nodeset v(vouta)=1.8 v(voutb)=1.8 v(vga)=2.2 v(vgb)=2.2 v(veaa)=1.2 v(veab)=1.2
.option gmin=1e-15
.control
set num_threads=1
save vouta voutb veaa vga fbina fbinb vpb#branch vin
let pmmin = 1000
* operating-point check
foreach il 1e-4 1e-3 1e-2 4e-2
  alter @ila[dc] = $il
  alter @ilb[dc] = $il
  op
  let vo = v(vouta)
  let ve = v(veaa)
  let vgg = v(vga)
  echo "op at iload $il : vout $&vo vea $&ve vg $&vgg"
  if abs(vo - 1.8) > 0.027
    echo "ERROR: operating point check failed, vout $&vo at $il A"
    quit 1
  end
end
foreach esr 0.005 0.05
  alter @resra[resistance] = $esr
  alter @resrb[resistance] = $esr
  foreach il 1e-4 3e-4 1e-3 3e-3 1e-2 3e-2 4e-2
    alter @ila[dc] = $il
    alter @ilb[dc] = $il
    op
    let vo = v(vouta)
    if abs(vo - 1.8) > 0.027
      echo "ERROR: operating point check failed, vout $&vo at $il A"
      quit 1
    end
    ac dec 40 10 100meg
    let vva = v(fbina)
    let tv = -(vva + 1) / vva
    let vib = vpb#branch
    let ti = -vib / (1 + vib)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    meas ac ugf when tdb = 0 fall = 1
    meas ac phu find tph at = ugf
    let gdc = tdb[0]
    let pm = 180 + phu
    echo "loop iload=$il esr=$esr : pm_deg = $&pm ugf_hz = $&ugf gdc_db = $&gdc"
    if pm < pmmin
      let pmmin = pm
    end
    destroy
  end
end
echo "pm_min_deg = $&pmmin"
* rejection at 32 mA, 3.0 V (copy a, injection off)
alter vin dc = 3.0
alter @vpa[acmag] = 0
alter @vin[acmag] = 1
alter @ila[dc] = 32e-3
alter @ilb[dc] = 32e-3
foreach esr 0.005 0.05
  alter @resra[resistance] = $esr
  alter @resrb[resistance] = $esr
  op
  let vo = v(vouta)
  if abs(vo - 1.8) > 0.027
    echo "ERROR: operating point check failed at 3.0 V, 32 mA: vout $&vo"
    quit 1
  end
  ac dec 20 1k 10meg
  let vodb = db(v(vouta))
  let vgk = mag(v(vga))
  meas ac vo10 find vodb at = 10k
  meas ac vo2m find vodb at = 2meg
  meas ac k2m find vgk at = 2meg
  let p10 = -vo10
  let p2m = -vo2m
  echo "psr esr=$esr : psr_10k_db = $&p10 psr_2m_db = $&p2m k_2m = $&k2m"
end
.endc
.end

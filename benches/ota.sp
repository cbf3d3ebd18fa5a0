ota open-loop gain in the gain-of-two phase

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 1.65
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 2.15
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 1.15
rvrefn vrefn_src vrefn 50
rvinp vcm_src vinp 50
rvinn vcm_src vinn 50
iref avdd ibias 10u
rref avdd ibias 10meg
cref avdd ibias 1p

* supply current per block
vmota avdd avdd_ota 0
vmbias avdd avdd_bias 0

* speed select, 0 fast and 1 slow
vspeed speed 0 0
bslow slow_src 0 v=v(avdd)*v(speed)
bslowb slow_b_src 0 v=v(avdd)*(1-v(speed))
rslow slow_src slow 50
rslowb slow_b_src slow_b 50

* switch groups held in p4
ron avdd on 50
roff off 0 50

* blocks
xbias ibias slow slow_b 0 avdd vbn vbnc vbpc vbp vbcm avdd_bias 0 bias
xota sump sumn azp azn outp outn cmc vbn vbnc vbpc vbp avdd_ota 0 ota
xcmfb outp outn cmc vcm vbcm off on on off avdd 0 cmfb
cwcmc cmc 0 10f
xcaps vinp vinn vrefp vrefn vcm sump sumn outp outn azp azn
+ off on on on off off on off off
+ on off on off on off on on off on
+ on off off off
+ avdd 0 switched_caps

* auto-zero inputs held at vcm, as after a zero offset; the current sources drive them only for the
* model, and add no unknown to the matrix
lazp vcm azp 1g
lazn vcm azn 1g
iazp 0 azp dc 0 ac 0
iazn 0 azn dc 0 ac 0 180

* dc feedback, open above 1 hz; the offset sets the differential output to 2*v(offset)
vofs offset 0 0
lfbp outp fbp 1g
bofsp fbp sump v=v(offset)
lfbn outn fbn 1g
bofsn fbn sumn v=-v(offset)

* cmfb steady state: cmc follows the output common mode from vbcm
bcopy cmc_dc 0 v=v(vbcm)+0.5*(v(outp)+v(outn))-v(vcm)
lcm cmc_dc cmc 1g

* ac drive
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cacp acp sump 1
cacn acn sumn 1

* the shunt keeps the operating point solvable when a cascode leaves saturation
.option rshunt=1e12
.control
save outp outn sump sumn vmota#branch vmbias#branch
setplot const
let gain_db = 1000
let gain_1v_db = 1000
let gbw_mhz = 0
let ota_ua = 0
let bias_ua = 0

foreach speed 0 1
  alter vspeed dc=$speed
  foreach ofs 0 0.5 -0.5
    alter vofs dc=$ofs
    op
    let cm = 0.5*(v(outp)+v(outn))
    let iota = i(vmota)*1e6
    let ibias = i(vmbias)*1e6
    set s_cm = "$&cm"
    set s_iota = "$&iota"
    set s_ibias = "$&ibias"

    ac dec 10 1 10g
    let gdb = db((v(outp)-v(outn))/(v(sump)-v(sumn)))
    * read above the 11 hz corner of the bench inductors and caz, so that a held aux gate counts
    let g0 = 0
    meas ac g0 find gdb at=100
    let gbw = -1
    meas ac gbw when gdb=0
    let gbw = gbw/1e6
    set s_g0 = "$&g0"
    set s_gbw = "$&gbw"
    setplot const

    if $ofs = 0
      echo "out_cm_v = $s_cm"
      if $speed = 0
        let gbw_mhz = $s_gbw
        let ota_ua = $s_iota
        let bias_ua = $s_ibias
        echo "gain_fast_db = $s_g0"
      else
        echo "gain_slow_db = $s_g0"
        echo "gbw_slow_mhz = $s_gbw"
        echo "ota_slow_ua = $s_iota"
        echo "bias_slow_ua = $s_ibias"
      end
      if $s_g0 < gain_db
        let gain_db = $s_g0
      end
    else
      if $s_g0 < gain_1v_db
        let gain_1v_db = $s_g0
      end
    end
  end
end

print gain_db gain_1v_db gbw_mhz ota_ua bias_ua

* for the model: output noise in p4 at the fast speed with the loop closed through c1, an estimate
* because .noise sees no sampling; the save list above would leave .noise nothing to store
delete all
alter vspeed dc=0
alter vofs dc=0
alter cacp 1e-20
alter cacn 1e-20
noise v(outp,outn) vacp dec 20 1k 10g
let output_noise_uv = 1e6*onoise_total
print output_noise_uv
setplot const

* for the model: gm of the auto-zero pair against the main pair's, from the gain of each pair
* driven in turn; the held aux inputs still move with the main drive, so their share is taken out
alter cacp 1
alter cacn 1
alter vacp acmag=0
alter vacn acmag=0
alter iazp acmag=1n
alter iazn acmag=1n
ac lin 1 1k 1k
let aux = (v(outp)-v(outn))/(v(azp)-v(azn))
set azplot = $curplot
alter iazp acmag=0
alter iazn acmag=0
alter vacp acmag=0.5
alter vacn acmag=0.5
ac lin 1 1k 1k
let main = ((v(outp)-v(outn)) - {$azplot}.aux*(v(azp)-v(azn)))/(v(sump)-v(sumn))
let ratio = mag({$azplot}.aux/main)
set s_ratio = "$&ratio"
setplot const
let az_gm_ratio = $s_ratio
print az_gm_ratio

* cpu of this ngspice process, icarus included
set pid = $$
echo cpu_s = `ps -o times= -p $pid`
.endc

.end

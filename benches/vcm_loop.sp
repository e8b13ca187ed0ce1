vcm source loop gain

.include $ROOT/circuits/bank.spice

* supply and reference current
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbuffer_supply buffer_supply 0 {vdd}
rbuffer_supply buffer_supply vdd_buffer 0.5
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias

* source with the loop cut at its sensing input
* The cut leaves off the input gate's load on vcm, under 0.1 pF against
* hundreds of pF.
xbuffer vcmref sense vcm vbp vdd_buffer 0 vcmbuf
lbreak vcm sense 1e6
cinject sense inject 1
vinject inject 0 dc 0 ac 1

* all 64 columns of the bank, lines held at mid-range
vline line_src 0 0.45
rline line_src line 100
vshr shr 0 {vdd}
vshr_b shr_b 0 0
vshr_e shr_e 0 {vdd}
vshs shs 0 {vdd}
vshs_b shs_b 0 0
vshs_e shs_e 0 {vdd}
xbank line shr shr_b shr_e shs shs_b shs_e vcm vdd 0 bank_load columns=64

* DC load through 10 kohm, none at 0.25 V
* A sample closing draws up to 150 uA either way, and the class-AB output's
* gm rises with it, so the margin is taken at rest and at 150 uA each way.
vload load_src 0 0.25
rload load_src vcm 10k

* second copy with no load beyond its own
vbare_supply bare_supply 0 {vdd}
rbare_supply bare_supply vdd_bare 0.5
iref_bare vdd_bare iref_bare dc 2u
rref_bare vdd_bare iref_bare 100meg
xbias_bare iref_bare vdd_bare vbn_ctia_bare vbn_col_bare vbp_bare vcmref_bare vdd_bare 0 bias
xbuffer_bare vcmref_bare sense_bare vcm_bare vbp_bare vdd_bare 0 vcmbuf
lbreak_bare vcm_bare sense_bare 1e6
cinject_bare sense_bare inject_bare 1
vinject_bare inject_bare 0 dc 0 ac 1

.control
set num_threads=1
save vcm sense vcm_bare sense_bare vcmref supply @vbuffer_supply[i]

* quiescent
op
let quiescent_ua = -1e6 * @vbuffer_supply[i]
echo "quiescent_ua = $&quiescent_ua"
echo "vcm_v = $&v(vcm)"
echo "vcmref_v = $&v(vcmref)"
let supply_v = v(supply)
set supply_level = "$&supply_v"
set pm_worst = 1000
set pm_bare_worst = 1000

* sweep the sample switches and the load current, keep the worst margin
foreach sampling 1 0
  foreach load 0.25 1.75 -1.25
    alter vload dc = $load
    if $sampling = 0
      alter vshr dc = 0
      alter vshr_b dc = $supply_level
      alter vshr_e dc = 0
      alter vshs dc = 0
      alter vshs_b dc = $supply_level
      alter vshs_e dc = 0
    end
    ac dec 40 10 1e9
    let gain = -v(vcm)/v(sense)
    let magnitude = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac ugf when magnitude=0 fall=1
    meas ac phase_ugf find phase at=ugf
    meas ac dc_gain find magnitude at=10
    let margin = 180 + phase_ugf
    let ugf_khz = ugf/1e3
    echo "sampling $sampling, load to $load V: ugf $&ugf_khz kHz, margin $&margin deg, gain $&dc_gain dB"
    if margin < $pm_worst
      set pm_worst = "$&margin"
    end
    let gain = -v(vcm_bare)/v(sense_bare)
    let magnitude = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac ugf_bare when magnitude=0 fall=1
    meas ac phase_bare find phase at=ugf_bare
    let margin = 180 + phase_bare
    let ugf_khz = ugf_bare/1e3
    echo "  bare: ugf $&ugf_khz kHz, margin $&margin deg"
    if margin < $pm_bare_worst
      set pm_bare_worst = "$&margin"
    end
  end
end
echo "pm_bare_deg = $pm_bare_worst"
echo "pm_deg = $pm_worst"
.endc
.end

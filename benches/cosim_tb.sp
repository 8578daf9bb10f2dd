Loop logic in d_cosim: MASH 1-1-1 and lock detector between kit buffers

* LOOP LOGIC
* Both paths are taken from the runner's default run folder, build/run/cosim_tb/<corner>.
.include ../../../rtl/loop_logic.param
.include ../../../../benches/loop_logic.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* ref edges at 2 ns + 8 ns k stay clear of the reset release at 20 ns
Vref ref_source vss pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
Rref ref_source ref 200
Vfdiv fdiv_source vss pulse(0 {vdd} 3n 50p 50p 3.95n 8n)
Rfdiv fdiv_source fdiv 200
Vrstn rstn_source vss pwl(0 0 20n 0 20.1n {vdd})
Rrstn rstn_source rstn 200
Vlock_ok lock_ok_source vss {vdd}
Rlock_ok lock_ok_source lock_ok 200
Vtune_ok tune_ok_source vss {vdd}
Rtune_ok tune_ok_source tune_ok 200

* LOADS
Cload_p0 p0 vss 3f
Cload_p1 p1 vss 3f
Cload_p2 p2 vss 3f
Cload_p3 p3 vss 3f
Cload_gate_en gate_en vss 8f

.options method=trap

.control
tran 10p 1u 0 100p
let half = v(vdd)[0] / 2

* LOCK FLAG
meas tran lock_rise when v(lock)=$&half rise=1
let lock_rise_ns = lock_rise * 1e9
let lock_ref_cycles = (lock_rise - 20n) / 8n
print lock_rise_ns
print lock_ref_cycles

* MODULUS CODE PER FDIV CYCLE
* p is read 4 ns after each rising edge of fdiv (3 ns + 8 ns k) that follows the reset release.
let code = 8 * (v(p3) gt half) + 4 * (v(p2) gt half) + 2 * (v(p1) gt half) + (v(p0) gt half)
linearize code
let sample_time = 31n
let samples = 0
let changes = 0
let offset_sum = 0
let previous = -1
while sample_time lt 1u
  let value = code[floor(sample_time / 10p + 0.5)]
  if previous ge 0
    if value ne previous
      let changes = changes + 1
    end
  end
  let previous = value
  let offset_sum = offset_sum + value + 16 - 24
  let samples = samples + 1
  let sample_time = sample_time + 8n
end
if changes eq 0
  echo "Error: the modulus code never changed, so the co-simulation did not run"
end
let p_samples = samples
let p_changes = changes
let y_mean_frac = offset_sum / samples * 16777216
print p_samples
print p_changes
print y_mean_frac
.endc
.end

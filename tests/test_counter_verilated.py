# ==============================================================================
# test_counter_verilated.py        Verilator counter in d_cosim, two transients
# ==============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "rtl", "counter_verilated.so")
TIMEOUT = 120                       # s

# SPIKE rises every 500 ns from 1 us in the first transient and every 250 ns
# in the second. The frame from 4.1 to 6.1 us is read out after the edge at
# 8.1 us, so it holds 4 and then 8 spikes.
DECK = """counter in d_cosim across two transients
.param period=500n
Vspike    spike    0        pulse(0 1.2 1u 1n 1n 100n {period})
Vframe    frame    0        pwl(0 0 4.1u 0 4.101u 1.2 5u 1.2 5.001u 0
+                               6.1u 0 6.101u 1.2 7u 1.2 7.001u 0
+                               8.1u 0 8.101u 1.2)
Vresetn   reset_n  0        pwl(0 0 0.5u 0 0.501u 1.2)
Abridge   [reset_n frame spike] [d_reset_n d_frame d_spike] to_digital
.model    to_digital adc_bridge(in_low=0.6 in_high=0.6)
Acounter  [d_reset_n d_frame d_spike] [d_ovf d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter_rtl
.model    counter_rtl d_cosim simulation="{library}"
Adac      [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d_ovf] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 ovf] to_analog
.model    to_analog dac_bridge(out_low=0 out_high=1)
.control
foreach period 500n 250n
  alterparam period = $period
  reset
  tran 5n 9u
  let count = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(a$bit) at=8.9u
    let count = 2 * count + level
  end
  echo "count = $&count"
end
.endc
.end
"""

COUNT = re.compile(r"^count = (\d+)$", re.MULTILINE)


def test_each_transient_counts_its_own_spikes(tmp_path):
    assert os.path.isfile(LIBRARY), f"{LIBRARY} is not built (make rtl)"
    deck = tmp_path / "counter.sp"
    deck.write_text(DECK.replace("{library}", LIBRARY))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [int(count) for count in COUNT.findall(result.stdout)] == [4, 8]

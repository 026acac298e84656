#!/bin/sh
# Writes build/diagnostics/h3.toml: the models configuration plus the diagnostic benches, for
# `signoff sim build/diagnostics/h3.toml BENCH --corner ss_hot --samples 0 --schematic`.
set -e
mkdir -p build/diagnostics
out=build/diagnostics/h3.toml
cells='cell = ["integrator1", "integrator2", "comparator", "dac", "dac_fixed", "bias"]'
{
  cat signoff/passo_sigma.toml
  for variant in base r1_linear ota1_linear dac1_linear hybrid hybrid_ota1_linear hybrid_dac1_linear; do
    for clocks in 4096 256 16; do
      printf '%s\n' '' '[[bench]]' "name = \"tone_${variant}_${clocks}\"" \
        "command = \"python3 benches/modulator_tone.py --quiet --variant $variant --clocks $clocks --dc-steps\"" \
        "$cells" 'minutes = 600'
    done
  done
  for variant in base r1_linear ota1_linear dac1_linear; do
    printf '%s\n' '' '[[bench]]' "name = \"tone_${variant}_trtol20\"" \
      "command = \"python3 benches/modulator_tone.py --quiet --variant $variant --trtol 20 --dc-steps\"" \
      "$cells" 'minutes = 600'
  done
  for variant in hybrid hybrid_ota1_linear hybrid_dac1_linear hybrid_r1_linear; do
    for delay in 380 390 400 410 420; do
      printf '%s\n' '' '[[bench]]' "name = \"tone_${variant}_d${delay}\"" \
        "command = \"python3 benches/modulator_tone.py --quiet --variant $variant --set latch_delay=${delay}p --dc-steps\"" \
        "$cells" 'minutes = 600'
    done
  done
  for variant in hybrid hybrid_ota1_linear base; do
    for delay in 400 410; do
      printf '%s\n' '' '[[bench]]' "name = \"vg_${variant}_d${delay}\"" \
        "command = \"python3 benches/modulator_tone.py --quiet --variant $variant --save-vg --set latch_delay=${delay}p --dc-steps\"" \
        "$cells" 'minutes = 600'
    done
  done
  for variant in hybrid hybrid_ota1_linear hybrid_dac1_linear; do
    printf '%s\n' '' '[[bench]]' "name = \"vg_${variant}_default\"" \
      "command = \"python3 benches/modulator_tone.py --quiet --variant $variant --save-vg\"" \
      "$cells" 'minutes = 600'
  done
  for clocks in 4096 16; do
    printf '%s\n' '' '[[bench]]' "name = \"dac_hybrid_$clocks\"" \
      "command = \"python3 benches/modulator_tone.py --quiet --variant hybrid_dac1_probe --save-dac --clocks $clocks\"" \
      "$cells" 'minutes = 600'
  done
  printf '%s\n' '' '[[bench]]' "name = \"dac_hybrid_d410\"" \
    "command = \"python3 benches/modulator_tone.py --quiet --variant hybrid_dac1_probe --save-dac --set latch_delay=410p\"" \
    "$cells" 'minutes = 600'
  for delay in 400 410; do
    printf '%s\n' '' '[[bench]]' "name = \"dac_linear_hybrid_d${delay}\"" \
      "command = \"python3 benches/modulator_tone.py --quiet --variant hybrid_dac1_linear --set latch_delay=${delay}p\"" \
      "$cells" 'minutes = 600'
  done
  for deck in ota1_static rsil_vc int1_vg int1_vg_linear int1_vg_dac_linear int1_vg_512 comp_kickback dac_charge; do
    printf '%s\n' '' '[[bench]]' "name = \"$deck\"" "deck = \"benches/diagnostics/$deck.sp\""
  done
} > $out
echo "wrote $out"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# bomvar: the steering array against the plain current-steering form, side by side
# ------------------------------------------------------------------------------
# Run outside CI, from the project's root after `make python-deps`:
#     benches/compare/plain_steering.sh [OUT]        (OUT defaults to build/compare)
# Two copies of the project's committed files under OUT: bomvar (as it is) and plain (with
# benches/compare/plain_steering.patch applied: each slice without its dump cascode and its
# compensation junction, so a segment is switched off at its signal cascode alone). In both,
# every cell is simulated from its schematic (the configuration's layout keys taken out of the
# copy), so the two differ in the slices alone. The codes bench at tt, slow_hot and fast_cold in
# each, then one line a form and corner: the phase spread over the codes and S11 at each code,
# at 24 GHz (the datasheet's comparison table, section 5).
set -euo pipefail
root=$PWD
out=${1:-build/compare}
venv=$root/build/venv/bin
[ -x "$venv/python" ] || { echo "plain_steering.sh: no build/venv: run make python-deps first" >&2; exit 2; }
[ -f benches/compare/plain_steering.patch ] || { echo "plain_steering.sh: run it from the project's root" >&2; exit 2; }
corners=tt,slow_hot,fast_cold
for form in bomvar plain; do
  copy=$out/$form
  rm -rf "$copy"
  mkdir -p "$copy"
  git ls-files | tar cf - -T - | (cd "$copy" && tar xf -)
  if [ "$form" = plain ]; then
    (cd "$copy" && patch -s -p1 < "$root/benches/compare/plain_steering.patch")
  fi
  # every cell from its schematic: the [[cell]] tables (layout keys) out of the copy's configuration
  "$venv/python" - "$copy/signoff/bomvar.toml" <<'PY'
import re, sys
p = sys.argv[1]
s = open(p).read()
s = re.sub(r'\[\[cell\]\]\nname = "[^"]*"\nlayout = "[^"]*"\n', "", s)
open(p, "w").write(s)
PY
  # the drawn core's wiring, lumped: each port net's capacitance in signoff's extraction of the
  # core (cp, cn about 110 fF, ep, en 63 fF, inp, inn 40 fF), to gnd, in both forms alike, so
  # that the load is tuned near 24 GHz as on the drawn macro
  "$venv/python" - "$copy/spice/bomvar.spice" <<'PY'
import sys
p = sys.argv[1]
s = open(p).read()
caps = ("cwxcp cp gnd 110f\ncwxcn cn gnd 110f\ncwxep ep gnd 63f\ncwxen en gnd 64f\n"
        "cwxip inp gnd 40f\ncwxin inn gnd 40f\n")
assert s.count(".ends bomvar\n") == 1
open(p, "w").write(s.replace(".ends bomvar\n", caps + ".ends bomvar\n"))
PY
  (cd "$copy" && make -s netlists >/dev/null)
  # signoff sim exits non-zero when a row is missed (the plain form misses some): the
  # figures are read below, and a run that wrote none stops the script there
  (cd "$copy" && PATH="$venv:$PATH" signoff sim signoff/bomvar.toml codes --corner $corners -j 3 \
    > sim.log 2>&1) || echo "plain_steering.sh: $form: signoff sim exited non-zero (rows missed; $copy/sim.log)"
done
echo "# form    corner     S21 dB code 0   phase spread deg   S11 dB at codes 0 .. 5 (24 GHz)"
for form in bomvar plain; do
  for corner in tt slow_hot fast_cold; do
    dir=$out/$form/build/signoff/bomvar.sim.codes/spec/codes/$corner
    "$venv/python" python/reduce.py codes --dir "$dir" > "$dir/figures.txt"
    "$venv/python" - "$dir/figures.txt" "$form" "$corner" <<'PY'
import sys
val = {}
for line in open(sys.argv[1]):
    name, _, value = line.partition(" = ")
    val[name.strip()] = float(value)
s11 = " ".join("%7.2f" % val["s11_db_c%d" % k] for k in range(6))
print("%-8s  %-9s  %13.2f   %16.2f   %s" % (sys.argv[2], sys.argv[3], val["s21_db_c0"],
                                             val["phase_spread_deg"], s11))
PY
  done
done

#!/bin/sh
# The decoder's logic bench: compiles and runs in Icarus the self-checking bench
# (tb/eucvec_dec_tb.sv) and the reset test (tb/eucvec_dec_reset_tb.sv) on the decoder RTL, and
# prints
#   failures = N          the failed checks of both (figure logic.failures)
#   unknown_outputs = N   outputs X or Z after reset, summed over the reset test's cases
#                         (figure logic.unknown_outputs)
# A missing tool or file, a compile error, a bench that stops ($fatal) or a result line that is
# missing or garbled prints no figure and exits 1. The benches' own output goes to logic.log in
# the work folder; their first failures are repeated here.
# Usage, from anywhere: sh tb/logic.sh [--rtl DIR] [--law FILE] [--work DIR]
#   --rtl   the folder of eucvec_dec.sv and eucvec_table.svh (default rtl)
#   --law   the gm law of the model (default tests/cases/eucvec_gm_law_tt.csv)
#   --work  where the compiled benches and the log go (default $SIGNOFF_DIR, else build/logic)
set -u
cd "$(dirname "$0")/.."
rtl=rtl
law=tests/cases/eucvec_gm_law_tt.csv
work=${SIGNOFF_DIR:-build/logic}
while [ $# -gt 0 ]; do
  case "$1" in
    --rtl) rtl=${2:?}; shift 2 ;;
    --law) law=${2:?}; shift 2 ;;
    --work) work=${2:?}; shift 2 ;;
    *) echo "logic: unknown argument $1" >&2; exit 1 ;;
  esac
done

die() { echo "logic: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool is not on this machine"
done
for file in "$rtl/eucvec_dec.sv" "$rtl/eucvec_table.svh" "$law" tb/eucvec_vsum_model.svh \
            tb/eucvec_dec_tb.sv tb/eucvec_dec_reset_tb.sv; do
  [ -f "$file" ] || die "no file $file"
done
mkdir -p "$work" || die "cannot make $work"
log="$work/logic.log"
: > "$log" || die "cannot write $log"

# bench NAME: compile tb/NAME.sv with the RTL, run it, append its output to the log
bench() {
  iverilog -g2012 -I "$rtl" -I tb -o "$work/$1.vvp" "tb/$1.sv" "$rtl/eucvec_dec.sv" >>"$log" 2>&1 \
    || { cat "$log" >&2; die "$1 did not compile"; }
  vvp -n "$work/$1.vvp" +law="$law" >"$work/$1.out" 2>&1
  status=$?
  cat "$work/$1.out" >>"$log"
  if [ $status -ne 0 ] || grep -qE "^(FATAL|ERROR|Error|error)" "$work/$1.out"; then
    cat "$work/$1.out" >&2
    die "$1 stopped (exit $status)"
  fi
}
bench eucvec_dec_tb
bench eucvec_dec_reset_tb

# The result lines, exactly one each
line=$(grep -E '^eucvec_dec_tb: [0-9]+ checks, [0-9]+ failed; largest weight phase error [0-9.]+ deg \(word [0-9]+\)$' "$work/eucvec_dec_tb.out")
[ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || die "no single result line from eucvec_dec_tb"
bench_fail=$(printf '%s\n' "$line" | sed -E 's/^[^,]*, ([0-9]+) failed;.*/\1/')
echo "$line"
line=$(grep -E '^eucvec_dec_reset_tb: [0-9]+ cases, [0-9]+ checks, [0-9]+ failed, [0-9]+ unknown outputs$' \
       "$work/eucvec_dec_reset_tb.out")
[ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || die "no single result line from eucvec_dec_reset_tb"
reset_fail=$(printf '%s\n' "$line" | sed -E 's/^.* ([0-9]+) failed, [0-9]+ unknown outputs$/\1/')
unknown=$(printf '%s\n' "$line" | sed -E 's/^.* ([0-9]+) unknown outputs$/\1/')
echo "$line"
case "$bench_fail$reset_fail$unknown" in
  ''|*[!0-9]*) die "unparsed result lines" ;;
esac
grep -h '^FAIL' "$work/eucvec_dec_tb.out" "$work/eucvec_dec_reset_tb.out" | head -n 20
echo "failures = $((bench_fail + reset_fail))"
echo "unknown_outputs = $unknown"

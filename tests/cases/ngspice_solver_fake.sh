#!/bin/sh
# Stand-in for ngspice -b DECK -o LOG in the solver tests. A deck whose
# title holds "klu fails" fails on KLU, and one whose title holds "both
# fail" fails on either solver; every other deck runs clean.
deck=$2
log=$4
title=$(head -n 1 "$deck")
if grep -qi '^\.option.* klu' "$deck"; then solver=KLU; else solver=Sparse; fi
case "$title" in
  *"both fail"*) result=fail ;;
  *"klu fails"*) if [ $solver = KLU ]; then result=fail; else result=pass; fi ;;
  *) result=pass ;;
esac
if [ $result = fail ]; then
  printf 'Using %s as Direct Linear Solver\nError: Transient op failed, timestep too small\n' $solver > "$log"
else
  printf 'Using %s as Direct Linear Solver\nsolver = %s\nNote: Simulation executed from .control section\n' $solver $solver > "$log"
fi

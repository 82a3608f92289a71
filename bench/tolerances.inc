* Tolerances of the whole-circuit decks, included in their .control section: trtol 7 and a 20 ns
* maximum step ($tmax for their tran line), about four times faster than trtol 1 and 5 ns, the
* tolerances that ngspice sets with a co-simulated device. The convergence record (make
* convergence) sets reference_tolerances to run them at those, and compares (doc/notes.rst).
if $?reference_tolerances
  set tmax = 5n
else
  set xtrtol=7
  set tmax = 20n
end

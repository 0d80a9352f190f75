# Planted faults that voided their rows instead of failing them

In the CI run of commit 128da84 every row passed, but two planted faults were reported as not
caught, because the bench under the fault exited with an error and gave no figure at all.

| Fault | What happened | Fix |
|---|---|---|
| code_takes_trial_b0 | The patch makes the RTL newer than the routed netlist, so the logic bench refused its gate-level run and exited 1, which voided the RTL figures too | The logic bench now prints every figure it has and leaves out only those of a bench that could not run, whose rows then fail as not measured. Under the fault, logic_icarus reads 1,805 failed checks |
| pnp_one_against_seven | A one-against-seven array needs a trim of about +47 mV, beyond the back end's ±20 mV, so every chip was refused and the inaccuracy figures read 999 as meant. The error budget then raised the same refusal and ended the model with a traceback | The model leaves the budget out with a message when the back end refuses the nominal chip, and exits 0 with the failed figures. Under the fault, inaccuracy reads 999 at all three corners |

Both results come from `signoff run signoff/ragtempsense.toml --only faults` at the fixed code;
that run was stopped before its clean baseline finished, and the whole CI run judges the faults.

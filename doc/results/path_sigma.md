# Path sigma

Copied unchanged from build/reports/path_sigma.md of two runs, each written there by the command named in its section: `taskset -c 0,1 bash .ci/run` on a clean clone of commit d34a003 (RC 0, SIGNOFF PASS, 45 min 2 s), and `PAVTFIT_RUNS=/var/lib/pavtfit/runs ./run library --limit 0` at commit fcc3cfc, whose run store held every nominal deck and every sample deck of inv_1 and nand2_1, so that these two cells carry LVF in its libraries. The second section is the report of the library command's last paths step, on the libraries with LVF.

## CI sample

`pavtfit --sample ci paths --sigma` at commit d34a003 timed designs/path_chain.v, mapped with the library at each point, in OpenSTA's POCV mode from its LVF tables, and ran the same mapped netlist in ngspice once a seed with device mismatch. Sigma is the project's one-sided estimator over the samples. Where a cell of the path carries no LVF, the study times the last stages whose cells all carry it, from the net before them. A difference over 15% or 1 ps is listed and fails nothing.

| point | part | output edge | side | OpenSTA ps | ngspice ps | ratio | listed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_n22C_1v45 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | late | 17.203 | 10.270 | 1.675 | yes |
| tt_n22C_1v45 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | early | 13.883 | 10.822 | 1.283 | yes |
| tt_n22C_1v45 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | late | 18.695 | 16.946 | 1.103 |  |
| tt_n22C_1v45 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | early | 13.014 | 15.995 | 0.814 | yes |

## Library command

`pavtfit --sample library paths --sigma` at commit fcc3cfc timed designs/path_chain.v, mapped with the library at each point, in OpenSTA's POCV mode from its LVF tables, and ran the same mapped netlist in ngspice once a seed with device mismatch. Sigma is the project's one-sided estimator over the samples. Where a cell of the path carries no LVF, the study times the last stages whose cells all carry it, from the net before them. A difference over 15% or 1 ps is listed and fails nothing.

| point | part | output edge | side | OpenSTA ps | ngspice ps | ratio | listed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_n33C_1v22 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | late | 86.809 | 49.997 | 1.736 | yes |
| tt_n33C_1v22 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | early | 65.362 | 52.332 | 1.249 | yes |
| tt_n33C_1v22 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | late | 62.388 | 61.739 | 1.011 |  |
| tt_n33C_1v22 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | early | 42.577 | 58.406 | 0.729 | yes |
| tt_010C_1v26 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | late | 34.016 | 20.817 | 1.634 | yes |
| tt_010C_1v26 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | early | 26.899 | 21.896 | 1.229 | yes |
| tt_010C_1v26 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | late | 34.560 | 33.470 | 1.033 |  |
| tt_010C_1v26 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | early | 23.981 | 31.505 | 0.761 | yes |
| tt_055C_1v42 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | late | 11.586 | 7.772 | 1.491 | yes |
| tt_055C_1v42 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | early | 9.574 | 7.979 | 1.200 | yes |
| tt_055C_1v42 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | late | 17.023 | 16.069 | 1.059 |  |
| tt_055C_1v42 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | early | 12.077 | 14.941 | 0.808 | yes |
| tt_n15C_1v62 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | late | 9.204 | 5.601 | 1.643 | yes |
| tt_n15C_1v62 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | early | 7.600 | 5.868 | 1.295 | yes |
| tt_n15C_1v62 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | late | 11.625 | 10.330 | 1.125 |  |
| tt_n15C_1v62 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | early | 8.138 | 9.712 | 0.838 | yes |
| tt_105C_1v91 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | late | 3.973 | 2.622 | 1.515 | yes |
| tt_105C_1v91 | inv_1 A, inv_1 A, inv_1 A, from n4 | rise | early | 3.397 | 2.634 | 1.290 |  |
| tt_105C_1v91 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | late | 6.950 | 6.195 | 1.122 |  |
| tt_105C_1v91 | inv_1 A, inv_1 A, inv_1 A, from n4 | fall | early | 5.054 | 5.756 | 0.878 |  |

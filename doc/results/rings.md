Copied unchanged from build/reports/rings.md of two runs, each written there by `pavtfit rings`: `taskset -c 0,1 bash .ci/run` on a clean clone of commit 333ac65 (RC 0, SIGNOFF PASS), and the nominal libraries of `PAVTFIT_RUNS=/var/lib/pavtfit/runs ./run library --limit 0` at commit 22631a4. In the second, the SDF read-back of ring_mux2_1 differed from its Liberty-timed period at three corners, so no OpenSTA period is given there and mux2_1 was left out of that run's libraries (`plan:ring_sdf_when` in signoff/pending).

## CI sample

`pavtfit --sample ci rings` at commit 333ac65 timed each ring of 11 stages, opened at n0, in OpenSTA from the library that predict wrote at each point and the ring's SPEF (1 fF a net), with the input slew set to the ring's own over 3 passes. ngspice ran the closed ring on the extracted netlists from an initial condition and took the mean period of 5 cycles after 3 settling cycles. The bound is 10%. The rings of cells outside the sample were not run.

| ring | point | OpenSTA ns | ngspice ns | error % | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- |
| ring_inv_1 | tt_025C_1v80 | 1.0107 | 1.0279 | -1.67 | 5.7 | pass |
| ring_a21oi_1 | tt_025C_1v80 | 2.4888 | 2.4369 | +2.13 | 18.3 | pass |
| ring_inv_1 | tt_100C_1v80 | 0.9909 | 1.0171 | -2.57 | 4.5 | pass |
| ring_a21oi_1 | tt_100C_1v80 | 2.4673 | 2.4374 | +1.23 | 15.5 | pass |
| ring_inv_1 | tt_n22C_1v45 | 1.8166 | 1.8608 | -2.37 | 3.6 | pass |
| ring_a21oi_1 | tt_n22C_1v45 | 4.7211 | 4.6332 | +1.90 | 16.6 | pass |
| ring_inv_1 | tt_115C_1v93 | 0.8991 | 0.9172 | -1.97 | 5.9 | pass |
| ring_a21oi_1 | tt_115C_1v93 | 2.2074 | 2.1744 | +1.51 | 15.3 | pass |

## Library command, nominal libraries

`pavtfit --sample library rings` at commit 22631a4 timed each ring of 11 stages, opened at n0, in OpenSTA from the library that predict wrote at each point and the ring's SPEF (1 fF a net), with the input slew set to the ring's own over 3 passes. ngspice ran the closed ring on the extracted netlists from an initial condition and took the mean period of 5 cycles after 3 settling cycles. The bound is 10%. The rings of cells outside the sample were not run.

| ring | point | OpenSTA ns | ngspice ns | error % | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- |
| ring_inv_1 | tt_040C_1v24 | 2.6648 | 2.8171 | -5.41 | 4.1 | pass |
| ring_inv_4 | tt_040C_1v24 | 2.0646 | 2.1551 | -4.20 | 18.5 | pass |
| ring_nand2_1 | tt_040C_1v24 | 3.4664 | 3.7483 | -7.52 | 6.7 | pass |
| ring_nor2_1 | tt_040C_1v24 | 6.0624 | 6.0333 | +0.48 | 15.3 | pass |
| ring_a21oi_1 | tt_040C_1v24 | 7.2028 | 7.2287 | -0.36 | 14.8 | pass |
| ring_mux2_1 | tt_040C_1v24 | 14.4980 | 14.4732 | +0.17 | 64.7 | pass |
| ring_inv_1 | tt_000C_1v28 | 2.7629 | 2.8675 | -3.65 | 5.2 | pass |
| ring_inv_4 | tt_000C_1v28 | 2.1355 | 2.1877 | -2.38 | 14.3 | pass |
| ring_nand2_1 | tt_000C_1v28 | 3.4862 | 3.7186 | -6.25 | 7.7 | pass |
| ring_nor2_1 | tt_000C_1v28 | 6.3968 | 6.2969 | +1.59 | 11.1 | pass |
| ring_a21oi_1 | tt_000C_1v28 | 7.4727 | 7.3831 | +1.21 | 14.5 | pass |
| ring_mux2_1 | tt_000C_1v28 | 14.6887 | 14.6713 | +0.12 | 62.3 | pass |
| ring_inv_1 | tt_060C_1v44 | 1.5814 | 1.6545 | -4.42 | 4.0 | pass |
| ring_inv_4 | tt_060C_1v44 | 1.2376 | 1.2756 | -2.98 | 18.9 | pass |
| ring_nand2_1 | tt_060C_1v44 | 2.0897 | 2.2404 | -6.72 | 7.3 | pass |
| ring_nor2_1 | tt_060C_1v44 | 3.3699 | 3.3293 | +1.22 | 10.6 | pass |
| ring_a21oi_1 | tt_060C_1v44 | 4.1182 | 4.1089 | +0.23 | 14.9 | pass |
| ring_mux2_1 | tt_060C_1v44 | 8.2130 | 8.1650 | +0.59 | 62.0 | pass |
| ring_inv_1 | tt_n20C_1v57 | 1.4155 | 1.4432 | -1.92 | 3.8 | pass |
| ring_inv_4 | tt_n20C_1v57 | 1.1065 | 1.1096 | -0.28 | 15.7 | pass |
| ring_nand2_1 | tt_n20C_1v57 | 1.7912 | 1.8819 | -4.82 | 7.7 | pass |
| ring_nor2_1 | tt_n20C_1v57 | 3.0083 | 2.9342 | +2.52 | 10.1 | pass |
| ring_a21oi_1 | tt_n20C_1v57 | 3.5859 | 3.5111 | +2.13 | 16.5 | pass |
| ring_mux2_1 | tt_n20C_1v57 | 7.0659 | 7.0415 | +0.35 | 62.9 | pass |
| ring_inv_1 | tt_085C_1v72 | 1.0691 | 1.1012 | -2.91 | 4.3 | pass |
| ring_inv_4 | tt_085C_1v72 | 0.8446 | 0.8553 | -1.26 | 21.2 | pass |
| ring_nand2_1 | tt_085C_1v72 | 1.4200 | 1.4965 | -5.12 | 8.4 | pass |
| ring_nor2_1 | tt_085C_1v72 | 2.1439 | 2.1043 | +1.88 | 10.3 | pass |
| ring_a21oi_1 | tt_085C_1v72 | 2.6838 | 2.6551 | +1.08 | 14.7 | pass |
| ring_mux2_1 | tt_085C_1v72 |  |  |  |  | OpenSTA: ring_mux2_1: the SDF read back gives 5.195478 ns against 5.193395 ns |
| ring_inv_1 | tt_100C_1v80 | 0.9909 | 1.0171 | -2.57 | 4.1 | pass |
| ring_inv_4 | tt_100C_1v80 | 0.7857 | 0.7917 | -0.76 | 19.2 | pass |
| ring_nand2_1 | tt_100C_1v80 | 1.3213 | 1.3848 | -4.59 | 8.0 | pass |
| ring_nor2_1 | tt_100C_1v80 | 1.9541 | 1.9181 | +1.88 | 9.9 | pass |
| ring_a21oi_1 | tt_100C_1v80 | 2.4673 | 2.4374 | +1.23 | 14.8 | pass |
| ring_mux2_1 | tt_100C_1v80 |  |  |  |  | OpenSTA: ring_mux2_1: the SDF read back gives 4.737679 ns against 4.729478 ns |
| ring_inv_1 | tt_110C_1v88 | 0.9306 | 0.9515 | -2.20 | 4.0 | pass |
| ring_inv_4 | tt_110C_1v88 | 0.7405 | 0.7420 | -0.21 | 22.0 | pass |
| ring_nand2_1 | tt_110C_1v88 | 1.2442 | 1.2954 | -3.96 | 8.3 | pass |
| ring_nor2_1 | tt_110C_1v88 | 1.8095 | 1.7748 | +1.96 | 10.5 | pass |
| ring_a21oi_1 | tt_110C_1v88 | 2.2972 | 2.2654 | +1.40 | 14.6 | pass |
| ring_mux2_1 | tt_110C_1v88 |  |  |  |  | OpenSTA: ring_mux2_1: the SDF read back gives 4.387419 ns against 4.374079 ns |
| ring_inv_1 | tt_025C_1v80 | 1.0107 | 1.0279 | -1.67 | 5.2 | pass |
| ring_inv_4 | tt_025C_1v80 | 0.7967 | 0.7967 | +0.01 | 18.7 | pass |
| ring_nand2_1 | tt_025C_1v80 | 1.3048 | 1.3638 | -4.32 | 8.6 | pass |
| ring_nor2_1 | tt_025C_1v80 | 2.0231 | 1.9739 | +2.50 | 11.4 | pass |
| ring_a21oi_1 | tt_025C_1v80 | 2.4888 | 2.4369 | +2.13 | 15.3 | pass |
| ring_mux2_1 | tt_025C_1v80 | 4.8389 | 4.8079 | +0.64 | 56.7 | pass |

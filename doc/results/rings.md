Copied unchanged from build/reports/rings.md of `taskset -c 0,1 bash .ci/run` on a clean clone of commit 333ac65 (RC 0, SIGNOFF PASS), which `pavtfit --sample ci rings` wrote there. The library command's rings of every cell have not run yet.

# Ring periods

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

# Timed paths

Copied unchanged from build/reports/paths.md of two runs, each written there by the command named in its section: `taskset -c 0,1 bash .ci/run` on a clean clone of commit f7ac122 (RC 0, SIGNOFF PASS, on a host whose other six cores ran the library build), and `PAVTFIT_RUNS=/var/lib/pavtfit/runs ./run library --limit 0` at commit f7ac122, whose run store held every nominal deck and every sample deck of inv_1 and nand2_1. The second section is the report of the library command's last paths step, on the libraries with LVF. The CI sample holds no mux2_1, so CI times path_chain alone.

## CI sample

`pavtfit --sample ci paths` at commit f7ac122 mapped the design of each case in designs/ with the library written at each point, timed it in OpenSTA from that library and the design's SPEF with the side inputs under case analysis, and ran the same mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the output's 50%, and the bound is 10%. The SDF column is the path that OpenSTA times after reading back its own SDF, which puts the default arc on a when arc's stage, so it is given and not judged.

| case | design | path |
| --- | --- | --- |
| path_chain | designs/path_chain.v | a21oi_1 B1 (00), inv_1 A, a21oi_1 A1, a21oi_1 B1 (01), inv_1 A, inv_1 A, inv_1 A |

| case | point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| path_chain | tt_025C_1v80 | rise | 0.5677 | 0.5488 | +3.45 | 0.5677 | 0.57 | pass |
| path_chain | tt_025C_1v80 | fall | 0.4661 | 0.4634 | +0.59 | 0.4661 | 0.57 | pass |
| path_chain | tt_100C_1v80 | rise | 0.5414 | 0.5253 | +3.06 | 0.5414 | 0.48 | pass |
| path_chain | tt_100C_1v80 | fall | 0.4669 | 0.4655 | +0.31 | 0.4669 | 0.48 | pass |
| path_chain | tt_n22C_1v45 | rise | 1.0851 | 1.0419 | +4.15 | 1.0851 | 0.57 | pass |
| path_chain | tt_n22C_1v45 | fall | 0.8233 | 0.8199 | +0.42 | 0.8233 | 0.57 | pass |
| path_chain | tt_115C_1v93 | rise | 0.4845 | 0.4702 | +3.04 | 0.4845 | 0.57 | pass |
| path_chain | tt_115C_1v93 | fall | 0.4230 | 0.4206 | +0.57 | 0.4229 | 0.57 | pass |

## Library command

`pavtfit --sample library paths` at commit f7ac122 mapped the design of each case in designs/ with the library written at each point, timed it in OpenSTA from that library and the design's SPEF with the side inputs under case analysis, and ran the same mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the output's 50%, and the bound is 10%. The SDF column is the path that OpenSTA times after reading back its own SDF, which puts the default arc on a when arc's stage, so it is given and not judged.

| case | design | path |
| --- | --- | --- |
| path_chain | designs/path_chain.v | a21oi_1 B1 (00), inv_1 A, a21oi_1 A1, a21oi_1 B1 (01), inv_1 A, inv_1 A, inv_1 A |
| select12_a01 | designs/select_line12.v | inv_1 A, mux2_1 S (01) |
| select12_a10 | designs/select_line12.v | inv_1 A, mux2_1 S (10) |
| select16_a01 | designs/select_line16.v | inv_1 A, mux2_1 S (01) |
| select16_a10 | designs/select_line16.v | inv_1 A, mux2_1 S (10) |
| select47_a01 | designs/select_line47.v | inv_1 A, mux2_1 S (01) |
| select47_a10 | designs/select_line47.v | inv_1 A, mux2_1 S (10) |

| case | point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| path_chain | tt_040C_1v24 | rise | 1.5900 | 1.5464 | +2.82 | 1.5900 | 0.49 | pass |
| path_chain | tt_040C_1v24 | fall | 1.2204 | 1.2394 | -1.54 | 1.2204 | 0.49 | pass |
| select12_a01 | tt_040C_1v24 | rise | 1.9704 | 2.1035 | -6.33 | 1.9704 | 1.87 | pass |
| select12_a01 | tt_040C_1v24 | fall | 1.5656 | 1.5951 | -1.85 | 1.5656 | 1.87 | pass |
| select12_a10 | tt_040C_1v24 | rise | 1.1791 | 1.2021 | -1.92 | 1.1791 | 1.46 | pass |
| select12_a10 | tt_040C_1v24 | fall | 2.4827 | 2.4322 | +2.08 | 2.4827 | 1.46 | pass |
| select16_a01 | tt_040C_1v24 | rise | 2.4071 | 2.5845 | -6.86 | 2.4071 | 2.20 | pass |
| select16_a01 | tt_040C_1v24 | fall | 1.7167 | 1.7535 | -2.10 | 1.7167 | 2.20 | pass |
| select16_a10 | tt_040C_1v24 | rise | 1.3397 | 1.3585 | -1.38 | 1.3397 | 3.20 | pass |
| select16_a10 | tt_040C_1v24 | fall | 2.8812 | 2.8144 | +2.37 | 2.8812 | 3.20 | pass |
| select47_a01 | tt_040C_1v24 | rise | 5.8411 | 6.1732 | -5.38 | 5.8411 | 12.31 | pass |
| select47_a01 | tt_040C_1v24 | fall | 2.9013 | 3.0048 | -3.44 | 2.9013 | 12.31 | pass |
| select47_a10 | tt_040C_1v24 | rise | 2.6129 | 2.5469 | +2.59 | 2.6129 | 11.52 | pass |
| select47_a10 | tt_040C_1v24 | fall | 5.9714 | 5.6155 | +6.34 | 5.9714 | 11.52 | pass |
| path_chain | tt_000C_1v28 | rise | 1.6829 | 1.6187 | +3.97 | 1.6829 | 0.34 | pass |
| path_chain | tt_000C_1v28 | fall | 1.2474 | 1.2531 | -0.45 | 1.2474 | 0.34 | pass |
| select12_a01 | tt_000C_1v28 | rise | 2.0950 | 2.2363 | -6.32 | 2.0950 | 1.39 | pass |
| select12_a01 | tt_000C_1v28 | fall | 1.5428 | 1.5660 | -1.48 | 1.5428 | 1.39 | pass |
| select12_a10 | tt_000C_1v28 | rise | 1.1352 | 1.1553 | -1.74 | 1.1352 | 1.86 | pass |
| select12_a10 | tt_000C_1v28 | fall | 2.6136 | 2.5523 | +2.40 | 2.6136 | 1.86 | pass |
| select16_a01 | tt_000C_1v28 | rise | 2.5700 | 2.7570 | -6.78 | 2.5700 | 2.00 | pass |
| select16_a01 | tt_000C_1v28 | fall | 1.6816 | 1.7099 | -1.65 | 1.6816 | 2.00 | pass |
| select16_a10 | tt_000C_1v28 | rise | 1.2812 | 1.2991 | -1.37 | 1.2812 | 2.00 | pass |
| select16_a10 | tt_000C_1v28 | fall | 3.0492 | 2.9670 | +2.77 | 3.0492 | 2.00 | pass |
| select47_a01 | tt_000C_1v28 | rise | 6.3065 | 6.6578 | -5.28 | 6.3065 | 15.42 | pass |
| select47_a01 | tt_000C_1v28 | fall | 2.7656 | 2.8503 | -2.97 | 2.7656 | 15.42 | pass |
| select47_a10 | tt_000C_1v28 | rise | 2.4704 | 2.4132 | +2.37 | 2.4704 | 11.81 | pass |
| select47_a10 | tt_000C_1v28 | fall | 6.4196 | 6.0122 | +6.78 | 6.4196 | 11.81 | pass |
| path_chain | tt_060C_1v44 | rise | 0.9072 | 0.8807 | +3.00 | 0.9072 | 0.37 | pass |
| path_chain | tt_060C_1v44 | fall | 0.7383 | 0.7431 | -0.65 | 0.7383 | 0.37 | pass |
| select12_a01 | tt_060C_1v44 | rise | 1.1131 | 1.1597 | -4.02 | 1.1131 | 2.06 | pass |
| select12_a01 | tt_060C_1v44 | fall | 0.9572 | 0.9757 | -1.90 | 0.9572 | 2.06 | pass |
| select12_a10 | tt_060C_1v44 | rise | 0.7758 | 0.7824 | -0.84 | 0.7758 | 1.57 | pass |
| select12_a10 | tt_060C_1v44 | fall | 1.3748 | 1.3357 | +2.92 | 1.3748 | 1.57 | pass |
| select16_a01 | tt_060C_1v44 | rise | 1.3436 | 1.4090 | -4.65 | 1.3436 | 1.95 | pass |
| select16_a01 | tt_060C_1v44 | fall | 1.0617 | 1.0856 | -2.21 | 1.0617 | 1.95 | pass |
| select16_a10 | tt_060C_1v44 | rise | 0.8875 | 0.8884 | -0.10 | 0.8875 | 2.44 | pass |
| select16_a10 | tt_060C_1v44 | fall | 1.5833 | 1.5332 | +3.26 | 1.5833 | 2.44 | pass |
| select47_a01 | tt_060C_1v44 | rise | 3.0535 | 3.2489 | -6.01 | 3.0535 | 10.57 | pass |
| select47_a01 | tt_060C_1v44 | fall | 1.8717 | 1.9362 | -3.33 | 1.8717 | 10.57 | pass |
| select47_a10 | tt_060C_1v44 | rise | 1.7098 | 1.6650 | +2.69 | 1.7098 | 12.80 | pass |
| select47_a10 | tt_060C_1v44 | fall | 3.1213 | 2.9634 | +5.33 | 3.1213 | 12.80 | pass |
| path_chain | tt_n20C_1v57 | rise | 0.8299 | 0.7976 | +4.06 | 0.8299 | 0.35 | pass |
| path_chain | tt_n20C_1v57 | fall | 0.6453 | 0.6409 | +0.69 | 0.6453 | 0.35 | pass |
| select12_a01 | tt_n20C_1v57 | rise | 1.0388 | 1.0778 | -3.62 | 1.0388 | 1.48 | pass |
| select12_a01 | tt_n20C_1v57 | fall | 0.8087 | 0.8194 | -1.32 | 0.8087 | 1.48 | pass |
| select12_a10 | tt_n20C_1v57 | rise | 0.6459 | 0.6526 | -1.03 | 0.6459 | 1.41 | pass |
| select12_a10 | tt_n20C_1v57 | fall | 1.2580 | 1.2154 | +3.51 | 1.2580 | 1.41 | pass |
| select16_a01 | tt_n20C_1v57 | rise | 1.2571 | 1.3142 | -4.35 | 1.2571 | 2.06 | pass |
| select16_a01 | tt_n20C_1v57 | fall | 0.8919 | 0.9062 | -1.57 | 0.8919 | 2.06 | pass |
| select16_a10 | tt_n20C_1v57 | rise | 0.7353 | 0.7383 | -0.40 | 0.7353 | 1.94 | pass |
| select16_a10 | tt_n20C_1v57 | fall | 1.4575 | 1.4032 | +3.87 | 1.4575 | 1.94 | pass |
| select47_a01 | tt_n20C_1v57 | rise | 2.8739 | 3.0664 | -6.28 | 2.8739 | 12.54 | pass |
| select47_a01 | tt_n20C_1v57 | fall | 1.5335 | 1.5793 | -2.90 | 1.5335 | 12.54 | pass |
| select47_a10 | tt_n20C_1v57 | rise | 1.4081 | 1.3760 | +2.34 | 1.4081 | 11.14 | pass |
| select47_a10 | tt_n20C_1v57 | fall | 2.9175 | 2.7637 | +5.56 | 2.9175 | 11.14 | pass |
| path_chain | tt_085C_1v72 | rise | 0.5907 | 0.5732 | +3.06 | 0.5907 | 0.53 | pass |
| path_chain | tt_085C_1v72 | fall | 0.5027 | 0.5023 | +0.08 | 0.5027 | 0.53 | pass |
| select12_a01 | tt_085C_1v72 | rise | 0.7145 | 0.7306 | -2.21 | 0.7145 | 1.37 | pass |
| select12_a01 | tt_085C_1v72 | fall | 0.6492 | 0.6593 | -1.54 | 0.6492 | 1.37 | pass |
| select12_a10 | tt_085C_1v72 | rise | 0.5584 | 0.5557 | +0.49 | 0.5584 | 1.41 | pass |
| select12_a10 | tt_085C_1v72 | fall | 0.8624 | 0.8328 | +3.56 | 0.8624 | 1.41 | pass |
| select16_a01 | tt_085C_1v72 | rise | 0.8518 | 0.8778 | -2.96 | 0.8518 | 2.36 | pass |
| select16_a01 | tt_085C_1v72 | fall | 0.7268 | 0.7396 | -1.74 | 0.7268 | 2.36 | pass |
| select16_a10 | tt_085C_1v72 | rise | 0.6394 | 0.6323 | +1.11 | 0.6394 | 2.00 | pass |
| select16_a10 | tt_085C_1v72 | fall | 0.9872 | 0.9497 | +3.95 | 0.9872 | 2.00 | pass |
| select47_a01 | tt_085C_1v72 | rise | 1.8396 | 1.9576 | -6.02 | 1.8396 | 9.77 | pass |
| select47_a01 | tt_085C_1v72 | fall | 1.3143 | 1.3544 | -2.96 | 1.3143 | 9.77 | pass |
| select47_a10 | tt_085C_1v72 | rise | 1.2103 | 1.1842 | +2.21 | 1.2103 | 15.55 | pass |
| select47_a10 | tt_085C_1v72 | fall | 1.8854 | 1.7994 | +4.78 | 1.8854 | 15.55 | pass |
| path_chain | tt_100C_1v80 | rise | 0.5414 | 0.5253 | +3.06 | 0.5414 | 0.37 | pass |
| path_chain | tt_100C_1v80 | fall | 0.4669 | 0.4655 | +0.31 | 0.4669 | 0.37 | pass |
| select12_a01 | tt_100C_1v80 | rise | 0.6506 | 0.6626 | -1.81 | 0.6506 | 1.40 | pass |
| select12_a01 | tt_100C_1v80 | fall | 0.6014 | 0.6095 | -1.32 | 0.6014 | 1.40 | pass |
| select12_a10 | tt_100C_1v80 | rise | 0.5248 | 0.5205 | +0.84 | 0.5248 | 1.53 | pass |
| select12_a10 | tt_100C_1v80 | fall | 0.7822 | 0.7545 | +3.67 | 0.7822 | 1.53 | pass |
| select16_a01 | tt_100C_1v80 | rise | 0.7743 | 0.7941 | -2.49 | 0.7743 | 1.91 | pass |
| select16_a01 | tt_100C_1v80 | fall | 0.6750 | 0.6850 | -1.46 | 0.6750 | 1.91 | pass |
| select16_a10 | tt_100C_1v80 | rise | 0.6009 | 0.5927 | +1.38 | 0.6009 | 2.07 | pass |
| select16_a10 | tt_100C_1v80 | fall | 0.8954 | 0.8596 | +4.16 | 0.8954 | 2.07 | pass |
| select47_a01 | tt_100C_1v80 | rise | 1.6566 | 1.7621 | -5.99 | 1.6566 | 10.70 | pass |
| select47_a01 | tt_100C_1v80 | fall | 1.2302 | 1.2661 | -2.84 | 1.2302 | 10.70 | pass |
| select47_a10 | tt_100C_1v80 | rise | 1.1402 | 1.1160 | +2.17 | 1.1402 | 11.54 | pass |
| select47_a10 | tt_100C_1v80 | fall | 1.7043 | 1.6273 | +4.73 | 1.7043 | 11.54 | pass |
| path_chain | tt_110C_1v88 | rise | 0.5039 | 0.4890 | +3.05 | 0.5039 | 0.37 | pass |
| path_chain | tt_110C_1v88 | fall | 0.4382 | 0.4361 | +0.48 | 0.4382 | 0.37 | pass |
| select12_a01 | tt_110C_1v88 | rise | 0.6029 | 0.6123 | -1.54 | 0.6029 | 1.37 | pass |
| select12_a01 | tt_110C_1v88 | fall | 0.5633 | 0.5693 | -1.05 | 0.5633 | 1.37 | pass |
| select12_a10 | tt_110C_1v88 | rise | 0.4969 | 0.4916 | +1.08 | 0.4969 | 1.57 | pass |
| select12_a10 | tt_110C_1v88 | fall | 0.7226 | 0.6965 | +3.76 | 0.7226 | 1.57 | pass |
| select16_a01 | tt_110C_1v88 | rise | 0.7158 | 0.7328 | -2.32 | 0.7158 | 1.91 | pass |
| select16_a01 | tt_110C_1v88 | fall | 0.6336 | 0.6409 | -1.14 | 0.6336 | 1.91 | pass |
| select16_a10 | tt_110C_1v88 | rise | 0.5692 | 0.5604 | +1.56 | 0.5692 | 2.22 | pass |
| select16_a10 | tt_110C_1v88 | fall | 0.8265 | 0.7932 | +4.20 | 0.8266 | 2.22 | pass |
| select47_a01 | tt_110C_1v88 | rise | 1.5253 | 1.6216 | -5.94 | 1.5253 | 12.73 | pass |
| select47_a01 | tt_110C_1v88 | fall | 1.1636 | 1.1972 | -2.80 | 1.1636 | 12.73 | pass |
| select47_a10 | tt_110C_1v88 | rise | 1.0860 | 1.0634 | +2.12 | 1.0860 | 12.09 | pass |
| select47_a10 | tt_110C_1v88 | fall | 1.5736 | 1.5023 | +4.75 | 1.5736 | 12.09 | pass |
| path_chain | tt_025C_1v80 | rise | 0.5677 | 0.5488 | +3.45 | 0.5677 | 0.46 | pass |
| path_chain | tt_025C_1v80 | fall | 0.4661 | 0.4634 | +0.59 | 0.4661 | 0.46 | pass |
| select12_a01 | tt_025C_1v80 | rise | 0.6984 | 0.7146 | -2.27 | 0.6984 | 1.63 | pass |
| select12_a01 | tt_025C_1v80 | fall | 0.5966 | 0.6038 | -1.19 | 0.5966 | 1.63 | pass |
| select12_a10 | tt_025C_1v80 | rise | 0.5078 | 0.5066 | +0.25 | 0.5078 | 1.63 | pass |
| select12_a10 | tt_025C_1v80 | fall | 0.8341 | 0.8038 | +3.77 | 0.8341 | 1.63 | pass |
| select16_a01 | tt_025C_1v80 | rise | 0.8346 | 0.8607 | -3.04 | 0.8346 | 1.93 | pass |
| select16_a01 | tt_025C_1v80 | fall | 0.6653 | 0.6749 | -1.42 | 0.6653 | 1.93 | pass |
| select16_a10 | tt_025C_1v80 | rise | 0.5804 | 0.5755 | +0.86 | 0.5804 | 1.98 | pass |
| select16_a10 | tt_025C_1v80 | fall | 0.9579 | 0.9193 | +4.20 | 0.9579 | 1.98 | pass |
| select47_a01 | tt_025C_1v80 | rise | 1.8101 | 1.9290 | -6.16 | 1.8101 | 15.45 | pass |
| select47_a01 | tt_025C_1v80 | fall | 1.1872 | 1.2222 | -2.86 | 1.1872 | 15.45 | pass |
| select47_a10 | tt_025C_1v80 | rise | 1.0959 | 1.0739 | +2.05 | 1.0959 | 10.89 | pass |
| select47_a10 | tt_025C_1v80 | fall | 1.8395 | 1.7517 | +5.02 | 1.8395 | 10.89 | pass |

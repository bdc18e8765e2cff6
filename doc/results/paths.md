# Timed paths

Copied unchanged from build/reports/paths.md of two runs, each written there by the command named in its section: `taskset -c 0,1 bash .ci/run` on a clean clone of commit 0659d06 (RC 0, SIGNOFF PASS, on a host whose other six cores were busy), and `PAVTFIT_RUNS=/var/lib/pavtfit/runs ./run library --limit 0` at commit 0659d06, whose run store held every nominal deck and every sample deck of inv_1 and nand2_1. The second section is the report of the library command's last paths step, on the libraries with LVF. The CI sample holds no mux2_1, so CI times path_chain alone.

## CI sample

`pavtfit --sample ci paths` at commit 0659d06 mapped the design of each case in designs/ with the library written at each point, timed it in OpenSTA from that library and the design's SPEF with the side inputs under case analysis, and ran the same mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the output's 50%, and the bound is 10%. The SDF column is the path that OpenSTA times after reading back its own SDF, which puts the default arc on a when arc's stage, so it is given and not judged.

| case | design | path |
| --- | --- | --- |
| path_chain | designs/path_chain.v | a21oi_1 B1 (00), inv_1 A, a21oi_1 A1, a21oi_1 B1 (01), inv_1 A, inv_1 A, inv_1 A |

| case | point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| path_chain | tt_025C_1v80 | rise | 0.5677 | 0.5488 | +3.45 | 0.5677 | 0.34 | pass |
| path_chain | tt_025C_1v80 | fall | 0.4661 | 0.4634 | +0.59 | 0.4661 | 0.34 | pass |
| path_chain | tt_100C_1v80 | rise | 0.5414 | 0.5253 | +3.06 | 0.5414 | 0.35 | pass |
| path_chain | tt_100C_1v80 | fall | 0.4669 | 0.4655 | +0.31 | 0.4669 | 0.35 | pass |
| path_chain | tt_n22C_1v45 | rise | 1.0851 | 1.0419 | +4.15 | 1.0851 | 0.35 | pass |
| path_chain | tt_n22C_1v45 | fall | 0.8233 | 0.8199 | +0.42 | 0.8233 | 0.35 | pass |
| path_chain | tt_115C_1v93 | rise | 0.4845 | 0.4702 | +3.04 | 0.4845 | 0.35 | pass |
| path_chain | tt_115C_1v93 | fall | 0.4230 | 0.4206 | +0.57 | 0.4229 | 0.35 | pass |

## Library command

`pavtfit --sample library paths` at commit 0659d06 mapped the design of each case in designs/ with the library written at each point, timed it in OpenSTA from that library and the design's SPEF with the side inputs under case analysis, and ran the same mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the output's 50%, and the bound is 10%. The SDF column is the path that OpenSTA times after reading back its own SDF, which puts the default arc on a when arc's stage, so it is given and not judged.

| case | design | path |
| --- | --- | --- |
| path_chain | designs/path_chain.v | a21oi_1 B1 (00), inv_1 A, a21oi_1 A1, a21oi_1 B1 (01), inv_1 A, inv_1 A, inv_1 A |
| select12_a01 | designs/select_line12.v | inv_1 A, mux2_1 S (01) |
| select12_a10 | designs/select_line12.v | inv_1 A, mux2_1 S (10) |
| select16_a01 | designs/select_line16.v | inv_1 A, mux2_1 S (01) |
| select16_a10 | designs/select_line16.v | inv_1 A, mux2_1 S (10) |

| case | point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| path_chain | tt_040C_1v24 | rise | 1.5900 | 1.5464 | +2.82 | 1.5900 | 0.47 | pass |
| path_chain | tt_040C_1v24 | fall | 1.2204 | 1.2394 | -1.54 | 1.2204 | 0.47 | pass |
| select12_a01 | tt_040C_1v24 | rise | 1.9581 | 2.1035 | -6.91 | 1.9581 | 1.31 | pass |
| select12_a01 | tt_040C_1v24 | fall | 1.5575 | 1.5951 | -2.36 | 1.5575 | 1.31 | pass |
| select12_a10 | tt_040C_1v24 | rise | 1.1704 | 1.2021 | -2.64 | 1.1704 | 1.30 | pass |
| select12_a10 | tt_040C_1v24 | fall | 2.4714 | 2.4322 | +1.61 | 2.4714 | 1.30 | pass |
| select16_a01 | tt_040C_1v24 | rise | 2.3906 | 2.5845 | -7.50 | 2.3906 | 1.70 | pass |
| select16_a01 | tt_040C_1v24 | fall | 1.7058 | 1.7535 | -2.72 | 1.7058 | 1.70 | pass |
| select16_a10 | tt_040C_1v24 | rise | 1.3281 | 1.3585 | -2.23 | 1.3281 | 1.93 | pass |
| select16_a10 | tt_040C_1v24 | fall | 2.8662 | 2.8144 | +1.84 | 2.8662 | 1.93 | pass |
| path_chain | tt_000C_1v28 | rise | 1.6829 | 1.6187 | +3.97 | 1.6829 | 0.50 | pass |
| path_chain | tt_000C_1v28 | fall | 1.2474 | 1.2531 | -0.45 | 1.2474 | 0.50 | pass |
| select12_a01 | tt_000C_1v28 | rise | 2.0779 | 2.2363 | -7.09 | 2.0779 | 1.52 | pass |
| select12_a01 | tt_000C_1v28 | fall | 1.5310 | 1.5660 | -2.24 | 1.5310 | 1.52 | pass |
| select12_a10 | tt_000C_1v28 | rise | 1.1228 | 1.1553 | -2.81 | 1.1228 | 1.45 | pass |
| select12_a10 | tt_000C_1v28 | fall | 2.5979 | 2.5523 | +1.79 | 2.5979 | 1.45 | pass |
| select16_a01 | tt_000C_1v28 | rise | 2.5472 | 2.7570 | -7.61 | 2.5472 | 1.84 | pass |
| select16_a01 | tt_000C_1v28 | fall | 1.6658 | 1.7099 | -2.58 | 1.6658 | 1.84 | pass |
| select16_a10 | tt_000C_1v28 | rise | 1.2646 | 1.2991 | -2.65 | 1.2646 | 1.75 | pass |
| select16_a10 | tt_000C_1v28 | fall | 3.0283 | 2.9670 | +2.07 | 3.0283 | 1.75 | pass |
| path_chain | tt_060C_1v44 | rise | 0.9072 | 0.8807 | +3.00 | 0.9072 | 0.34 | pass |
| path_chain | tt_060C_1v44 | fall | 0.7383 | 0.7431 | -0.65 | 0.7383 | 0.34 | pass |
| select12_a01 | tt_060C_1v44 | rise | 1.0965 | 1.1597 | -5.45 | 1.0965 | 1.26 | pass |
| select12_a01 | tt_060C_1v44 | fall | 0.9620 | 0.9757 | -1.41 | 0.9620 | 1.26 | pass |
| select12_a10 | tt_060C_1v44 | rise | 0.7810 | 0.7824 | -0.18 | 0.7810 | 1.33 | pass |
| select12_a10 | tt_060C_1v44 | fall | 1.3597 | 1.3357 | +1.80 | 1.3597 | 1.33 | pass |
| select16_a01 | tt_060C_1v44 | rise | 1.3221 | 1.4090 | -6.17 | 1.3221 | 1.77 | pass |
| select16_a01 | tt_060C_1v44 | fall | 1.0680 | 1.0856 | -1.62 | 1.0680 | 1.77 | pass |
| select16_a10 | tt_060C_1v44 | rise | 0.8943 | 0.8884 | +0.67 | 0.8943 | 1.83 | pass |
| select16_a10 | tt_060C_1v44 | fall | 1.5637 | 1.5332 | +1.99 | 1.5637 | 1.83 | pass |
| path_chain | tt_n20C_1v57 | rise | 0.8299 | 0.7976 | +4.06 | 0.8299 | 0.42 | pass |
| path_chain | tt_n20C_1v57 | fall | 0.6453 | 0.6409 | +0.69 | 0.6453 | 0.42 | pass |
| select12_a01 | tt_n20C_1v57 | rise | 1.0149 | 1.0778 | -5.84 | 1.0149 | 1.34 | pass |
| select12_a01 | tt_n20C_1v57 | fall | 0.8128 | 0.8194 | -0.81 | 0.8128 | 1.34 | pass |
| select12_a10 | tt_n20C_1v57 | rise | 0.6503 | 0.6526 | -0.35 | 0.6503 | 1.36 | pass |
| select12_a10 | tt_n20C_1v57 | fall | 1.2361 | 1.2154 | +1.71 | 1.2361 | 1.36 | pass |
| select16_a01 | tt_n20C_1v57 | rise | 1.2252 | 1.3142 | -6.78 | 1.2252 | 1.74 | pass |
| select16_a01 | tt_n20C_1v57 | fall | 0.8974 | 0.9062 | -0.96 | 0.8974 | 1.74 | pass |
| select16_a10 | tt_n20C_1v57 | rise | 0.7412 | 0.7383 | +0.39 | 0.7412 | 1.74 | pass |
| select16_a10 | tt_n20C_1v57 | fall | 1.4283 | 1.4032 | +1.79 | 1.4283 | 1.74 | pass |
| path_chain | tt_085C_1v72 | rise | 0.5907 | 0.5732 | +3.06 | 0.5907 | 0.34 | pass |
| path_chain | tt_085C_1v72 | fall | 0.5027 | 0.5023 | +0.08 | 0.5027 | 0.34 | pass |
| select12_a01 | tt_085C_1v72 | rise | 0.6966 | 0.7306 | -4.65 | 0.6966 | 1.29 | pass |
| select12_a01 | tt_085C_1v72 | fall | 0.6564 | 0.6593 | -0.45 | 0.6564 | 1.29 | pass |
| select12_a10 | tt_085C_1v72 | rise | 0.5661 | 0.5557 | +1.86 | 0.5661 | 1.32 | pass |
| select12_a10 | tt_085C_1v72 | fall | 0.8462 | 0.8328 | +1.62 | 0.8462 | 1.32 | pass |
| select16_a01 | tt_085C_1v72 | rise | 0.8292 | 0.8778 | -5.54 | 0.8292 | 1.91 | pass |
| select16_a01 | tt_085C_1v72 | fall | 0.7364 | 0.7396 | -0.44 | 0.7364 | 1.91 | pass |
| select16_a10 | tt_085C_1v72 | rise | 0.6490 | 0.6323 | +2.63 | 0.6490 | 1.82 | pass |
| select16_a10 | tt_085C_1v72 | fall | 0.9665 | 0.9497 | +1.77 | 0.9665 | 1.82 | pass |
| path_chain | tt_100C_1v80 | rise | 0.5414 | 0.5253 | +3.06 | 0.5414 | 0.34 | pass |
| path_chain | tt_100C_1v80 | fall | 0.4669 | 0.4655 | +0.31 | 0.4669 | 0.34 | pass |
| select12_a01 | tt_100C_1v80 | rise | 0.6333 | 0.6626 | -4.41 | 0.6333 | 1.32 | pass |
| select12_a01 | tt_100C_1v80 | fall | 0.6087 | 0.6095 | -0.13 | 0.6087 | 1.32 | pass |
| select12_a10 | tt_100C_1v80 | rise | 0.5325 | 0.5205 | +2.31 | 0.5325 | 1.36 | pass |
| select12_a10 | tt_100C_1v80 | fall | 0.7665 | 0.7545 | +1.58 | 0.7665 | 1.36 | pass |
| select16_a01 | tt_100C_1v80 | rise | 0.7516 | 0.7941 | -5.35 | 0.7516 | 1.80 | pass |
| select16_a01 | tt_100C_1v80 | fall | 0.6848 | 0.6850 | -0.04 | 0.6848 | 1.80 | pass |
| select16_a10 | tt_100C_1v80 | rise | 0.6105 | 0.5927 | +3.00 | 0.6105 | 1.80 | pass |
| select16_a10 | tt_100C_1v80 | fall | 0.8746 | 0.8596 | +1.75 | 0.8746 | 1.80 | pass |
| path_chain | tt_110C_1v88 | rise | 0.5039 | 0.4890 | +3.05 | 0.5039 | 0.36 | pass |
| path_chain | tt_110C_1v88 | fall | 0.4382 | 0.4361 | +0.48 | 0.4382 | 0.36 | pass |
| select12_a01 | tt_110C_1v88 | rise | 0.5861 | 0.6123 | -4.28 | 0.5861 | 1.30 | pass |
| select12_a01 | tt_110C_1v88 | fall | 0.5705 | 0.5693 | +0.21 | 0.5705 | 1.30 | pass |
| select12_a10 | tt_110C_1v88 | rise | 0.5044 | 0.4916 | +2.59 | 0.5044 | 1.35 | pass |
| select12_a10 | tt_110C_1v88 | fall | 0.7072 | 0.6965 | +1.54 | 0.7072 | 1.35 | pass |
| select16_a01 | tt_110C_1v88 | rise | 0.6934 | 0.7328 | -5.37 | 0.6934 | 1.80 | pass |
| select16_a01 | tt_110C_1v88 | fall | 0.6433 | 0.6409 | +0.36 | 0.6433 | 1.80 | pass |
| select16_a10 | tt_110C_1v88 | rise | 0.5786 | 0.5604 | +3.24 | 0.5786 | 1.84 | pass |
| select16_a10 | tt_110C_1v88 | fall | 0.8059 | 0.7932 | +1.60 | 0.8059 | 1.84 | pass |
| path_chain | tt_025C_1v80 | rise | 0.5677 | 0.5488 | +3.45 | 0.5677 | 0.38 | pass |
| path_chain | tt_025C_1v80 | fall | 0.4661 | 0.4634 | +0.59 | 0.4661 | 0.38 | pass |
| select12_a01 | tt_025C_1v80 | rise | 0.6770 | 0.7146 | -5.27 | 0.6770 | 1.36 | pass |
| select12_a01 | tt_025C_1v80 | fall | 0.6032 | 0.6038 | -0.09 | 0.6032 | 1.36 | pass |
| select12_a10 | tt_025C_1v80 | rise | 0.5148 | 0.5066 | +1.63 | 0.5148 | 1.33 | pass |
| select12_a10 | tt_025C_1v80 | fall | 0.8147 | 0.8038 | +1.36 | 0.8147 | 1.33 | pass |
| select16_a01 | tt_025C_1v80 | rise | 0.8074 | 0.8607 | -6.19 | 0.8074 | 1.78 | pass |
| select16_a01 | tt_025C_1v80 | fall | 0.6742 | 0.6749 | -0.11 | 0.6742 | 1.78 | pass |
| select16_a10 | tt_025C_1v80 | rise | 0.5898 | 0.5755 | +2.49 | 0.5898 | 1.79 | pass |
| select16_a10 | tt_025C_1v80 | fall | 0.9332 | 0.9193 | +1.51 | 0.9332 | 1.79 | pass |

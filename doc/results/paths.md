# Timed paths

Copied unchanged from build/reports/paths.md of two runs, each written there by the command named in its section: `taskset -c 0,1 bash .ci/run` on a clean clone of commit d34a003 (RC 0, SIGNOFF PASS, 45 min 2 s), and `PAVTFIT_RUNS=/var/lib/pavtfit/runs ./run library --limit 0` at commit fcc3cfc, whose run store held every nominal deck and every sample deck of inv_1 and nand2_1, so that these two cells carry LVF in its libraries. The second section is the report of the library command's last paths step, on the libraries with LVF.

## CI sample

`pavtfit --sample ci paths` at commit d34a003 mapped designs/path_chain.v with the library written at each point, timed it in OpenSTA from that library and designs/path_chain.spef with the side inputs under case analysis, and ran the same mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the output's 50%, and the bound is 10%. The SDF column is the path that OpenSTA times after reading back its own SDF, which puts the default arc on a when arc's stage, so it is given and not judged.

Path: a21oi_1 B1 (00), inv_1 A, a21oi_1 A1, a21oi_1 B1 (01), inv_1 A, inv_1 A, inv_1 A.

| point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | rise | 0.5677 | 0.5488 | +3.45 | 0.5677 | 0.34 | pass |
| tt_025C_1v80 | fall | 0.4661 | 0.4634 | +0.59 | 0.4661 | 0.34 | pass |
| tt_100C_1v80 | rise | 0.5414 | 0.5253 | +3.06 | 0.5414 | 0.36 | pass |
| tt_100C_1v80 | fall | 0.4669 | 0.4655 | +0.31 | 0.4669 | 0.36 | pass |
| tt_n22C_1v45 | rise | 1.0852 | 1.0419 | +4.15 | 1.0852 | 0.32 | pass |
| tt_n22C_1v45 | fall | 0.8233 | 0.8199 | +0.42 | 0.8233 | 0.32 | pass |
| tt_115C_1v93 | rise | 0.4845 | 0.4702 | +3.04 | 0.4845 | 0.36 | pass |
| tt_115C_1v93 | fall | 0.4230 | 0.4206 | +0.57 | 0.4230 | 0.36 | pass |

## Library command

`pavtfit --sample library paths` at commit fcc3cfc mapped designs/path_chain.v with the library written at each point, timed it in OpenSTA from that library and designs/path_chain.spef with the side inputs under case analysis, and ran the same mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the output's 50%, and the bound is 10%. The SDF column is the path that OpenSTA times after reading back its own SDF, which puts the default arc on a when arc's stage, so it is given and not judged.

Path: a21oi_1 B1 (00), inv_1 A, a21oi_1 A1, a21oi_1 B1 (01), inv_1 A, inv_1 A, inv_1 A.

| point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | ngspice CPU s | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_040C_1v24 | rise | 1.5900 | 1.5464 | +2.82 | 1.5900 | 0.41 | pass |
| tt_040C_1v24 | fall | 1.2204 | 1.2394 | -1.54 | 1.2204 | 0.41 | pass |
| tt_000C_1v28 | rise | 1.6829 | 1.6187 | +3.97 | 1.6829 | 0.55 | pass |
| tt_000C_1v28 | fall | 1.2474 | 1.2531 | -0.45 | 1.2474 | 0.55 | pass |
| tt_060C_1v44 | rise | 0.9072 | 0.8807 | +3.00 | 0.9072 | 0.40 | pass |
| tt_060C_1v44 | fall | 0.7383 | 0.7431 | -0.65 | 0.7383 | 0.40 | pass |
| tt_n20C_1v57 | rise | 0.8299 | 0.7976 | +4.06 | 0.8299 | 0.50 | pass |
| tt_n20C_1v57 | fall | 0.6453 | 0.6409 | +0.69 | 0.6453 | 0.50 | pass |
| tt_085C_1v72 | rise | 0.5907 | 0.5732 | +3.05 | 0.5907 | 0.58 | pass |
| tt_085C_1v72 | fall | 0.5027 | 0.5023 | +0.08 | 0.5027 | 0.58 | pass |
| tt_100C_1v80 | rise | 0.5414 | 0.5253 | +3.06 | 0.5414 | 0.44 | pass |
| tt_100C_1v80 | fall | 0.4669 | 0.4655 | +0.31 | 0.4669 | 0.44 | pass |
| tt_110C_1v88 | rise | 0.5039 | 0.4890 | +3.05 | 0.5039 | 0.41 | pass |
| tt_110C_1v88 | fall | 0.4382 | 0.4361 | +0.48 | 0.4382 | 0.41 | pass |
| tt_025C_1v80 | rise | 0.5677 | 0.5488 | +3.45 | 0.5677 | 0.42 | pass |
| tt_025C_1v80 | fall | 0.4661 | 0.4634 | +0.59 | 0.4661 | 0.42 | pass |

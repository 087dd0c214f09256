# Test inputs

| file | made by | for |
|---|---|---|
| model_tt/wake.txt, model_tt/codes.txt | gen_model_cases.py (known answers in its docstring) | the model bench's measurement: a known answer, both channels, a cold and a warm wake |
| model_dc_off/ | gen_model_cases.py | model_tt with B's code 31 by DC 1% off its transient |
| model_codes_short.txt, model_codes_dup.txt, model_codes_garbled.txt | gen_model_cases.py | a sweep one code short, a code twice, a number with a stray letter |
| gates_parked/ | hand-written | the pd bench's gate-net reader: a small IP in two copies on 1.2 V and 1.0 V supplies, an inner, a port and a shared gate net, comments, a continued line, a control block; its operating point (two nets off a rail, one within 2%), the same with the worse copy swapped, with one net missing, with a number with a stray letter; a deck with no instance of the IP |
| datasheet_ci/, datasheet_ci_short/ | hand-written | the CI run's reports of the drawn blocks' configurations as the datasheet's area table reads them: each block's area, and a run whose steer report lacks it |
| datasheet_runs/ | hand-written | run folders and logs as the sign-off command leaves them, for the datasheet's reader: figures printed once and twice (A, then B), A and B in opposite ranges, mismatch samples with known statistics, a start-up sample that ngspice stopped, a parameter of `--at` in a folder name, a dnl run whose deck said why it gave no figure beside one that gave both |
| datasheet_garbled/ | hand-written | mismatch samples with a number with a stray letter and a figure printed once too often; a start-up sample that printed nothing and was not stopped; a dnl run that printed no figure and gave no reason |

`python3 tests/cases/gen_model_cases.py` writes the generated ones again.

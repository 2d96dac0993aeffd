# Timing error histograms

Written by `python -m iffy histograms` for the run make check of 6aa04b0, from build/signoff/lpflow.

Each error is the found value less its reference, over the size of the reference, in %.
A positive error is a found value above its reference. The bins have edges at
-10, -5, -2, -1, 0, 1, 2, 5, 10 %, and a value on an edge is counted in the bin above it.
The bars are scaled to the largest count of their table. These figures gate nothing.

The tree figures are read from 24 errors.json files.
The 15 setup, hold and pulse items of report.json carry no table_ps
or ngspice_ps, so the constraints have no ngspice entries.

## 1. Liberty against ngspice on grid points

### 1.1 Combinational delay

The combinational delay errors of the Liberty tables against ngspice on grid points fall in these bins.

| error (%)    | tt                         | ss                              | ff                                |
|--------------|----------------------------|---------------------------------|-----------------------------------|
| below -10    | 0                          | 0                               | 0                                 |
| -10 to -5    | 0                          | 0                               | 0                                 |
| -5 to -2     | 0                          | 0                               | 0                                 |
| -2 to -1     | 0                          | 0                               | 0                                 |
| -1 to 0      | 8 ##################       | 6 ##############                | 13 ############################## |
| 0 to 1       | 10 ####################### | 12 ############################ | 5 ############                    |
| 1 to 2       | 0                          | 0                               | 0                                 |
| 2 to 5       | 0                          | 0                               | 0                                 |
| 5 to 10      | 0                          | 0                               | 0                                 |
| 10 and above | 0                          | 0                               | 0                                 |
| count        | 18                         | 18                              | 18                                |
| median (%)   | +0.020                     | +0.066                          | -0.059                            |
| worst (%)    | -0.373                     | -0.494                          | -0.489                            |

### 1.2 Combinational slew

The combinational slew errors of the Liberty tables against ngspice on grid points fall in these bins.

| error (%)    | tt                                | ss                                | ff                                |
|--------------|-----------------------------------|-----------------------------------|-----------------------------------|
| below -10    | 0                                 | 0                                 | 0                                 |
| -10 to -5    | 0                                 | 0                                 | 0                                 |
| -5 to -2     | 0                                 | 0                                 | 0                                 |
| -2 to -1     | 0                                 | 0                                 | 0                                 |
| -1 to 0      | 18 ############################## | 18 ############################## | 18 ############################## |
| 0 to 1       | 0                                 | 0                                 | 0                                 |
| 1 to 2       | 0                                 | 0                                 | 0                                 |
| 2 to 5       | 0                                 | 0                                 | 0                                 |
| 5 to 10      | 0                                 | 0                                 | 0                                 |
| 10 and above | 0                                 | 0                                 | 0                                 |
| count        | 18                                | 18                                | 18                                |
| median (%)   | -0.335                            | -0.477                            | -0.249                            |
| worst (%)    | -0.594                            | -0.970                            | -0.642                            |

### 1.3 Latch D to Q

The latch D to Q errors of the Liberty tables against ngspice on grid points fall in these bins.

| error (%)    | tt                       | ss                       | ff                               |
|--------------|--------------------------|--------------------------|----------------------------------|
| below -10    | 0                        | 0                        | 0                                |
| -10 to -5    | 0                        | 0                        | 0                                |
| -5 to -2     | 0                        | 0                        | 0                                |
| -2 to -1     | 0                        | 0                        | 0                                |
| -1 to 0      | 3 ###################### | 3 ###################### | 4 ############################## |
| 0 to 1       | 1 ########               | 1 ########               | 0                                |
| 1 to 2       | 0                        | 0                        | 0                                |
| 2 to 5       | 0                        | 0                        | 0                                |
| 5 to 10      | 0                        | 0                        | 0                                |
| 10 and above | 0                        | 0                        | 0                                |
| count        | 4                        | 4                        | 4                                |
| median (%)   | -0.072                   | -0.069                   | -0.138                           |
| worst (%)    | -0.342                   | -0.412                   | -0.240                           |

### 1.4 Latch SLEEP_B to Q

The latch SLEEP_B to Q errors of the Liberty tables against ngspice on grid points fall in these bins.

| error (%)    | tt                     | ss                               | ff                               |
|--------------|------------------------|----------------------------------|----------------------------------|
| below -10    | 0                      | 0                                | 0                                |
| -10 to -5    | 0                      | 0                                | 0                                |
| -5 to -2     | 0                      | 0                                | 0                                |
| -2 to -1     | 0                      | 0                                | 0                                |
| -1 to 0      | 2 #################### | 3 ############################## | 3 ############################## |
| 0 to 1       | 2 #################### | 1 ##########                     | 1 ##########                     |
| 1 to 2       | 0                      | 0                                | 0                                |
| 2 to 5       | 0                      | 0                                | 0                                |
| 5 to 10      | 0                      | 0                                | 0                                |
| 10 and above | 0                      | 0                                | 0                                |
| count        | 4                      | 4                                | 4                                |
| median (%)   | -0.076                 | -0.253                           | -0.144                           |
| worst (%)    | -0.320                 | -0.451                           | -0.194                           |

### 1.5 Constraints

The constraint errors of the Liberty tables against ngspice on grid points fall in these bins.

| error (%)    | tt         | ss         | ff         |
|--------------|------------|------------|------------|
| below -10    |            |            |            |
| -10 to -5    |            |            |            |
| -5 to -2     |            |            |            |
| -2 to -1     |            |            |            |
| -1 to 0      |            |            |            |
| 0 to 1       |            |            |            |
| 1 to 2       |            |            |            |
| 2 to 5       |            |            |            |
| 5 to 10      |            |            |            |
| 10 and above |            |            |            |
| count        | no entries | no entries | no entries |
| median (%)   |            |            |            |
| worst (%)    |            |            |            |

## 2. Liberty against ngspice between grid points

### 2.1 Combinational delay

The combinational delay errors of the Liberty tables against ngspice between grid points fall in these bins.

| error (%)    | tt                                | ss                          | ff                            |
|--------------|-----------------------------------|-----------------------------|-------------------------------|
| below -10    | 0                                 | 0                           | 0                             |
| -10 to -5    | 0                                 | 0                           | 0                             |
| -5 to -2     | 0                                 | 0                           | 0                             |
| -2 to -1     | 1 ##                              | 4 ########                  | 4 ########                    |
| -1 to 0      | 16 ############################## | 13 ######################## | 14 ########################## |
| 0 to 1       | 1 ##                              | 1 ##                        | 0                             |
| 1 to 2       | 0                                 | 0                           | 0                             |
| 2 to 5       | 0                                 | 0                           | 0                             |
| 5 to 10      | 0                                 | 0                           | 0                             |
| 10 and above | 0                                 | 0                           | 0                             |
| count        | 18                                | 18                          | 18                            |
| median (%)   | -0.268                            | -0.423                      | -0.369                        |
| worst (%)    | -1.589                            | -1.285                      | -1.647                        |

### 2.2 Combinational slew

The combinational slew errors of the Liberty tables against ngspice between grid points fall in these bins.

| error (%)    | tt                           | ss                         | ff                                |
|--------------|------------------------------|----------------------------|-----------------------------------|
| below -10    | 0                            | 0                          | 0                                 |
| -10 to -5    | 0                            | 0                          | 0                                 |
| -5 to -2     | 0                            | 0                          | 0                                 |
| -2 to -1     | 1 ##                         | 6 ##############           | 2 #####                           |
| -1 to 0      | 11 ######################### | 10 ####################### | 13 ############################## |
| 0 to 1       | 4 #########                  | 1 ##                       | 3 #######                         |
| 1 to 2       | 1 ##                         | 1 ##                       | 0                                 |
| 2 to 5       | 1 ##                         | 0                          | 0                                 |
| 5 to 10      | 0                            | 0                          | 0                                 |
| 10 and above | 0                            | 0                          | 0                                 |
| count        | 18                           | 18                         | 18                                |
| median (%)   | -0.179                       | -0.716                     | -0.309                            |
| worst (%)    | +2.201                       | -1.639                     | -1.428                            |

### 2.3 Latch D to Q

The latch D to Q errors of the Liberty tables against ngspice between grid points fall in these bins.

| error (%)    | tt                       | ss                               | ff                       |
|--------------|--------------------------|----------------------------------|--------------------------|
| below -10    | 0                        | 0                                | 0                        |
| -10 to -5    | 0                        | 0                                | 0                        |
| -5 to -2     | 0                        | 0                                | 0                        |
| -2 to -1     | 1 ########               | 0                                | 0                        |
| -1 to 0      | 3 ###################### | 4 ############################## | 3 ###################### |
| 0 to 1       | 0                        | 0                                | 1 ########               |
| 1 to 2       | 0                        | 0                                | 0                        |
| 2 to 5       | 0                        | 0                                | 0                        |
| 5 to 10      | 0                        | 0                                | 0                        |
| 10 and above | 0                        | 0                                | 0                        |
| count        | 4                        | 4                                | 4                        |
| median (%)   | -0.683                   | -0.491                           | -0.119                   |
| worst (%)    | -1.772                   | -0.734                           | -0.694                   |

### 2.4 Latch SLEEP_B to Q

The latch SLEEP_B to Q errors of the Liberty tables against ngspice between grid points fall in these bins.

| error (%)    | tt                               | ss                               | ff                               |
|--------------|----------------------------------|----------------------------------|----------------------------------|
| below -10    | 0                                | 0                                | 0                                |
| -10 to -5    | 0                                | 0                                | 0                                |
| -5 to -2     | 0                                | 0                                | 0                                |
| -2 to -1     | 0                                | 1 ##########                     | 0                                |
| -1 to 0      | 3 ############################## | 3 ############################## | 3 ############################## |
| 0 to 1       | 1 ##########                     | 0                                | 1 ##########                     |
| 1 to 2       | 0                                | 0                                | 0                                |
| 2 to 5       | 0                                | 0                                | 0                                |
| 5 to 10      | 0                                | 0                                | 0                                |
| 10 and above | 0                                | 0                                | 0                                |
| count        | 4                                | 4                                | 4                                |
| median (%)   | -0.195                           | -0.501                           | -0.417                           |
| worst (%)    | -0.502                           | -1.321                           | -0.794                           |

### 2.5 Constraints

The constraint errors of the Liberty tables against ngspice between grid points fall in these bins.

| error (%)    | tt         | ss         | ff         |
|--------------|------------|------------|------------|
| below -10    |            |            |            |
| -10 to -5    |            |            |            |
| -5 to -2     |            |            |            |
| -2 to -1     |            |            |            |
| -1 to 0      |            |            |            |
| 0 to 1       |            |            |            |
| 1 to 2       |            |            |            |
| 2 to 5       |            |            |            |
| 5 to 10      |            |            |            |
| 10 and above |            |            |            |
| count        | no entries | no entries | no entries |
| median (%)   |            |            |            |
| worst (%)    |            |            |            |

## 3. Own tables against the kit

### 3.1 Combinational delay

The combinational delay errors of the own tables against the kit's fall in these bins.

| error (%)    | tt                | ss                                  | ff                   |
|--------------|-------------------|-------------------------------------|----------------------|
| below -10    | 1065 ############ | 2610 ############################## | 391 ####             |
| -10 to -5    | 452 #####         | 166 ##                              | 350 ####             |
| -5 to -2     | 236 ###           | 82 #                                | 322 ####             |
| -2 to -1     | 74 #              | 42 #                                | 117 #                |
| -1 to 0      | 97 #              | 51 #                                | 102 #                |
| 0 to 1       | 62 #              | 52 #                                | 83 #                 |
| 1 to 2       | 64 #              | 50 #                                | 88 #                 |
| 2 to 5       | 143 ##            | 167 ##                              | 232 ###              |
| 5 to 10      | 149 ##            | 131 ##                              | 226 ###              |
| 10 and above | 480 ######        | 569 #######                         | 1339 ############### |
| count        | 2822              | 3920                                | 3250                 |
| median (%)   | -6.100            | -18.367                             | +3.929               |
| worst (%)    | -2307.589         | -192.267                            | +14631.352           |

### 3.2 Combinational slew

The combinational slew errors of the own tables against the kit's fall in these bins.

| error (%)    | tt                  | ss                                  | ff             |
|--------------|---------------------|-------------------------------------|----------------|
| below -10    | 1132 ############## | 2513 ############################## | 779 #########  |
| -10 to -5    | 563 #######         | 695 ########                        | 446 #####      |
| -5 to -2     | 310 ####            | 299 ####                            | 415 #####      |
| -2 to -1     | 124 #               | 48 #                                | 141 ##         |
| -1 to 0      | 105 #               | 78 #                                | 107 #          |
| 0 to 1       | 79 #                | 74 #                                | 122 #          |
| 1 to 2       | 49 #                | 62 #                                | 88 #           |
| 2 to 5       | 93 #                | 33 #                                | 201 ##         |
| 5 to 10      | 87 #                | 15 #                                | 152 ##         |
| 10 and above | 280 ###             | 103 #                               | 799 ########## |
| count        | 2822                | 3920                                | 3250           |
| median (%)   | -7.431              | -14.370                             | -2.116         |
| worst (%)    | -44.547             | -58.009                             | +53.849        |

### 3.3 Latch D to Q

The latch D to Q errors of the own tables against the kit's fall in these bins.

| error (%)    | tt                | ss                                 | ff            |
|--------------|-------------------|------------------------------------|---------------|
| below -10    | 150 ############# | 347 ############################## | 104 ######### |
| -10 to -5    | 46 ####           | 17 #                               | 49 ####       |
| -5 to -2     | 13 #              | 16 #                               | 49 ####       |
| -2 to -1     | 0                 | 7 #                                | 12 #          |
| -1 to 0      | 2 #               | 13 #                               | 7 #           |
| 0 to 1       | 0                 | 0                                  | 7 #           |
| 1 to 2       | 0                 | 0                                  | 8 #           |
| 2 to 5       | 14 #              | 0                                  | 29 ###        |
| 5 to 10      | 8 #               | 0                                  | 21 ##         |
| 10 and above | 23 ##             | 0                                  | 74 ######     |
| count        | 256               | 400                                | 360           |
| median (%)   | -12.194           | -25.544                            | -3.165        |
| worst (%)    | -35.933           | -43.638                            | +35.710       |

### 3.4 Latch SLEEP_B to Q

The latch SLEEP_B to Q errors of the own tables against the kit's fall in these bins.

| error (%)    | tt                     | ss                                 | ff                   |
|--------------|------------------------|------------------------------------|----------------------|
| below -10    | 186 ################## | 318 ############################## | 172 ################ |
| -10 to -5    | 26 ##                  | 15 #                               | 53 #####             |
| -5 to -2     | 5 #                    | 9 #                                | 21 ##                |
| -2 to -1     | 0                      | 9 #                                | 0                    |
| -1 to 0      | 1 #                    | 9 #                                | 1 #                  |
| 0 to 1       | 0                      | 0                                  | 0                    |
| 1 to 2       | 1 #                    | 0                                  | 1 #                  |
| 2 to 5       | 13 #                   | 0                                  | 4 #                  |
| 5 to 10      | 0                      | 0                                  | 9 #                  |
| 10 and above | 24 ##                  | 0                                  | 63 ######            |
| count        | 256                    | 360                                | 324                  |
| median (%)   | -18.397                | -36.539                            | -10.415              |
| worst (%)    | -49.584                | -57.000                            | -67.214              |

### 3.5 Constraints

The constraint errors of the own tables against the kit's fall in these bins.

| error (%)    | tt                         | ss                                | ff                      |
|--------------|----------------------------|-----------------------------------|-------------------------|
| below -10    | 17 ####################### | 22 ############################## | 14 ###################  |
| -10 to -5    | 2 ###                      | 0                                 | 0                       |
| -5 to -2     | 2 ###                      | 0                                 | 0                       |
| -2 to -1     | 0                          | 0                                 | 1 #                     |
| -1 to 0      | 0                          | 0                                 | 1 #                     |
| 0 to 1       | 0                          | 0                                 | 0                       |
| 1 to 2       | 1 #                        | 0                                 | 0                       |
| 2 to 5       | 1 #                        | 0                                 | 3 ####                  |
| 5 to 10      | 2 ###                      | 1 #                               | 5 #######               |
| 10 and above | 14 ###################     | 16 ######################         | 15 #################### |
| count        | 39                         | 39                                | 39                      |
| median (%)   | -4.924                     | -21.313                           | +5.033                  |
| worst (%)    | +563.429                   | +1015.013                         | -43586.324              |

## 4. STA dmp_ceff_elmore on trees

### 4.1 Combinational delay

The combinational delay errors of STA with dmp_ceff_elmore against the tree references fall in these bins.

| error (%)    | tt                         | ss                                 | ff                      |
|--------------|----------------------------|------------------------------------|-------------------------|
| below -10    | 0                          | 0                                  | 0                       |
| -10 to -5    | 0                          | 0                                  | 38 ###                  |
| -5 to -2     | 63 ####                    | 0                                  | 272 ################### |
| -2 to -1     | 164 ###########            | 21 #                               | 123 ########            |
| -1 to 0      | 191 #############          | 169 ############                   | 91 ######               |
| 0 to 1       | 214 ###############        | 436 ############################## | 162 ###########         |
| 1 to 2       | 121 ########               | 205 ##############                 | 105 #######             |
| 2 to 5       | 322 ###################### | 253 #################              | 263 ##################  |
| 5 to 10      | 57 ####                    | 48 ###                             | 68 #####                |
| 10 and above | 2 #                        | 2 #                                | 12 #                    |
| count        | 1134                       | 1134                               | 1134                    |
| median (%)   | +0.689                     | +0.716                             | +0.293                  |
| worst (%)    | +18.808                    | +12.452                            | +129.414                |

### 4.2 Combinational slew

The combinational slew errors of STA with dmp_ceff_elmore against the tree references fall in these bins.

| error (%)    | tt                                 | ss                                 | ff                              |
|--------------|------------------------------------|------------------------------------|---------------------------------|
| below -10    | 0                                  | 0                                  | 0                               |
| -10 to -5    | 173 ########                       | 158 #######                        | 204 #########                   |
| -5 to -2     | 648 ############################## | 640 ############################## | 592 ########################### |
| -2 to -1     | 156 #######                        | 192 #########                      | 137 ######                      |
| -1 to 0      | 67 ###                             | 69 ###                             | 77 ####                         |
| 0 to 1       | 27 #                               | 35 ##                              | 29 #                            |
| 1 to 2       | 29 #                               | 12 #                               | 43 ##                           |
| 2 to 5       | 18 #                               | 13 #                               | 30 #                            |
| 5 to 10      | 6 #                                | 9 #                                | 6 #                             |
| 10 and above | 10 #                               | 6 #                                | 16 #                            |
| count        | 1134                               | 1134                               | 1134                            |
| median (%)   | -2.834                             | -2.653                             | -3.147                          |
| worst (%)    | +55.452                            | +43.594                            | +80.261                         |

### 4.3 Latch D to Q

The latch D to Q errors of STA with dmp_ceff_elmore against the tree references fall in these bins.

| error (%)    | tt         | ss         | ff         |
|--------------|------------|------------|------------|
| below -10    |            |            |            |
| -10 to -5    |            |            |            |
| -5 to -2     |            |            |            |
| -2 to -1     |            |            |            |
| -1 to 0      |            |            |            |
| 0 to 1       |            |            |            |
| 1 to 2       |            |            |            |
| 2 to 5       |            |            |            |
| 5 to 10      |            |            |            |
| 10 and above |            |            |            |
| count        | no entries | no entries | no entries |
| median (%)   |            |            |            |
| worst (%)    |            |            |            |

### 4.4 Latch SLEEP_B to Q

The latch SLEEP_B to Q errors of STA with dmp_ceff_elmore against the tree references fall in these bins.

| error (%)    | tt                          | ss                  | ff                                 |
|--------------|-----------------------------|---------------------|------------------------------------|
| below -10    | 0                           | 0                   | 0                                  |
| -10 to -5    | 6 #                         | 6 #                 | 4 #                                |
| -5 to -2     | 106 ####################### | 75 ################ | 138 ############################## |
| -2 to -1     | 48 ##########               | 39 ########         | 23 #####                           |
| -1 to 0      | 23 #####                    | 28 ######           | 18 ####                            |
| 0 to 1       | 6 #                         | 49 ###########      | 3 #                                |
| 1 to 2       | 31 #######                  | 33 #######          | 33 #######                         |
| 2 to 5       | 32 #######                  | 22 #####            | 33 #######                         |
| 5 to 10      | 0                           | 0                   | 0                                  |
| 10 and above | 0                           | 0                   | 0                                  |
| count        | 252                         | 252                 | 252                                |
| median (%)   | -1.644                      | -0.679              | -2.132                             |
| worst (%)    | -5.773                      | -5.205              | -5.176                             |

### 4.5 Constraints

The constraint errors of STA with dmp_ceff_elmore against the tree references fall in these bins.

| error (%)    | tt         | ss         | ff         |
|--------------|------------|------------|------------|
| below -10    |            |            |            |
| -10 to -5    |            |            |            |
| -5 to -2     |            |            |            |
| -2 to -1     |            |            |            |
| -1 to 0      |            |            |            |
| 0 to 1       |            |            |            |
| 1 to 2       |            |            |            |
| 2 to 5       |            |            |            |
| 5 to 10      |            |            |            |
| 10 and above |            |            |            |
| count        | no entries | no entries | no entries |
| median (%)   |            |            |            |
| worst (%)    |            |            |            |

## 5. Pi playback on trees

### 5.1 Combinational delay

The combinational delay errors of the pi load playback against the tree references fall in these bins.

| error (%)    | tt                    | ss                                 | ff                |
|--------------|-----------------------|------------------------------------|-------------------|
| below -10    | 0                     | 0                                  | 0                 |
| -10 to -5    | 0                     | 0                                  | 0                 |
| -5 to -2     | 8 ##                  | 0                                  | 50 ##########     |
| -2 to -1     | 20 ####               | 0                                  | 50 ##########     |
| -1 to 0      | 62 #############      | 24 #####                           | 30 ######         |
| 0 to 1       | 78 ################   | 145 ############################## | 56 ############   |
| 1 to 2       | 45 #########          | 54 ###########                     | 34 #######        |
| 2 to 5       | 86 ################## | 83 #################               | 67 ############## |
| 5 to 10      | 24 #####              | 17 ####                            | 32 #######        |
| 10 and above | 1 #                   | 1 #                                | 5 #               |
| count        | 324                   | 324                                | 324               |
| median (%)   | +0.918                | +0.838                             | +0.564            |
| worst (%)    | +18.807               | +12.811                            | +108.386          |

### 5.2 Combinational slew

The combinational slew errors of the pi load playback against the tree references fall in these bins.

| error (%)    | tt                                 | ss                                | ff                                 |
|--------------|------------------------------------|-----------------------------------|------------------------------------|
| below -10    | 0                                  | 0                                 | 0                                  |
| -10 to -5    | 2 #                                | 2 #                               | 2 #                                |
| -5 to -2     | 184 ############################## | 178 ############################# | 185 ############################## |
| -2 to -1     | 56 #########                       | 70 ###########                    | 67 ###########                     |
| -1 to 0      | 24 ####                            | 22 ####                           | 23 ####                            |
| 0 to 1       | 18 ###                             | 11 ##                             | 24 ####                            |
| 1 to 2       | 21 ###                             | 22 ####                           | 11 ##                              |
| 2 to 5       | 17 ###                             | 17 ###                            | 10 ##                              |
| 5 to 10      | 2 #                                | 2 #                               | 2 #                                |
| 10 and above | 0                                  | 0                                 | 0                                  |
| count        | 324                                | 324                               | 324                                |
| median (%)   | -2.174                             | -2.141                            | -2.186                             |
| worst (%)    | +6.365                             | +6.412                            | +6.065                             |

### 5.3 Latch D to Q

The latch D to Q errors of the pi load playback against the tree references fall in these bins.

| error (%)    | tt                       | ss                     | ff                                |
|--------------|--------------------------|------------------------|-----------------------------------|
| below -10    | 0                        | 0                      | 0                                 |
| -10 to -5    | 0                        | 0                      | 0                                 |
| -5 to -2     | 28 ##################### | 25 ################### | 40 ############################## |
| -2 to -1     | 12 #########             | 9 #######              | 9 #######                         |
| -1 to 0      | 9 #######                | 3 ##                   | 5 ####                            |
| 0 to 1       | 7 #####                  | 22 ################    | 3 ##                              |
| 1 to 2       | 11 ########              | 9 #######              | 11 ########                       |
| 2 to 5       | 5 ####                   | 4 ###                  | 4 ###                             |
| 5 to 10      | 0                        | 0                      | 0                                 |
| 10 and above | 0                        | 0                      | 0                                 |
| count        | 72                       | 72                     | 72                                |
| median (%)   | -1.412                   | -0.225                 | -2.160                            |
| worst (%)    | -4.432                   | -4.587                 | -4.457                            |

### 5.4 Latch SLEEP_B to Q

The latch SLEEP_B to Q errors of the pi load playback against the tree references fall in these bins.

| error (%)    | tt                       | ss                    | ff                                |
|--------------|--------------------------|-----------------------|-----------------------------------|
| below -10    | 0                        | 0                     | 0                                 |
| -10 to -5    | 0                        | 0                     | 0                                 |
| -5 to -2     | 27 ##################### | 24 ################## | 39 ############################## |
| -2 to -1     | 13 ##########            | 9 #######             | 9 #######                         |
| -1 to 0      | 8 ######                 | 3 ##                  | 6 #####                           |
| 0 to 1       | 6 #####                  | 19 ###############    | 0                                 |
| 1 to 2       | 10 ########              | 13 ##########         | 7 #####                           |
| 2 to 5       | 8 ######                 | 4 ###                 | 11 ########                       |
| 5 to 10      | 0                        | 0                     | 0                                 |
| 10 and above | 0                        | 0                     | 0                                 |
| count        | 72                       | 72                    | 72                                |
| median (%)   | -1.374                   | -0.101                | -2.160                            |
| worst (%)    | -4.433                   | -4.587                | -4.534                            |

### 5.5 Constraints

The constraint errors of the pi load playback against the tree references fall in these bins.

| error (%)    | tt         | ss         | ff         |
|--------------|------------|------------|------------|
| below -10    |            |            |            |
| -10 to -5    |            |            |            |
| -5 to -2     |            |            |            |
| -2 to -1     |            |            |            |
| -1 to 0      |            |            |            |
| 0 to 1       |            |            |            |
| 1 to 2       |            |            |            |
| 2 to 5       |            |            |            |
| 5 to 10      |            |            |            |
| 10 and above |            |            |            |
| count        | no entries | no entries | no entries |
| median (%)   |            |            |            |
| worst (%)    |            |            |            |

## 6. Driver playback on trees

### 6.1 Combinational delay

The combinational delay errors of the driver playback against the tree references fall in these bins.

| error (%)    | tt                          | ss                                | ff                           |
|--------------|-----------------------------|-----------------------------------|------------------------------|
| below -10    | 2 #                         | 2 #                               | 7 ##                         |
| -10 to -5    | 9 ###                       | 21 ########                       | 10 ####                      |
| -5 to -2     | 37 #############            | 54 ###################            | 69 ######################### |
| -2 to -1     | 26 #########                | 11 ####                           | 43 ###############           |
| -1 to 0      | 42 ###############          | 24 #########                      | 55 ####################      |
| 0 to 1       | 67 ######################## | 39 ##############                 | 53 ###################       |
| 1 to 2       | 65 #######################  | 84 ############################## | 25 #########                 |
| 2 to 5       | 46 ################         | 62 ######################         | 32 ###########               |
| 5 to 10      | 29 ##########               | 27 ##########                     | 28 ##########                |
| 10 and above | 1 #                         | 0                                 | 2 #                          |
| count        | 324                         | 324                               | 324                          |
| median (%)   | +0.735                      | +1.140                            | -0.348                       |
| worst (%)    | -19.149                     | -18.335                           | -55.459                      |

### 6.2 Combinational slew

The combinational slew errors of the driver playback against the tree references fall in these bins.

| error (%)    | tt                                 | ss                             | ff                               |
|--------------|------------------------------------|--------------------------------|----------------------------------|
| below -10    | 11 ##                              | 2 #                            | 22 ####                          |
| -10 to -5    | 160 ############################## | 139 ########################## | 150 ############################ |
| -5 to -2     | 34 ######                          | 35 #######                     | 42 ########                      |
| -2 to -1     | 24 ####                            | 13 ##                          | 27 #####                         |
| -1 to 0      | 16 ###                             | 17 ###                         | 29 #####                         |
| 0 to 1       | 27 #####                           | 19 ####                        | 28 #####                         |
| 1 to 2       | 22 ####                            | 32 ######                      | 23 ####                          |
| 2 to 5       | 29 #####                           | 66 ############                | 3 #                              |
| 5 to 10      | 1 #                                | 1 #                            | 0                                |
| 10 and above | 0                                  | 0                              | 0                                |
| count        | 324                                | 324                            | 324                              |
| median (%)   | -5.669                             | -3.781                         | -5.516                           |
| worst (%)    | -10.970                            | -10.554                        | -11.967                          |

### 6.3 Latch D to Q

The latch D to Q errors of the driver playback against the tree references fall in these bins.

| error (%)    | tt                                | ss                              | ff                             |
|--------------|-----------------------------------|---------------------------------|--------------------------------|
| below -10    | 0                                 | 0                               | 2 ##                           |
| -10 to -5    | 26 ############################## | 24 ############################ | 23 ########################### |
| -5 to -2     | 7 ########                        | 6 #######                       | 11 #############               |
| -2 to -1     | 3 ###                             | 0                               | 9 ##########                   |
| -1 to 0      | 2 ##                              | 5 ######                        | 4 #####                        |
| 0 to 1       | 15 #################              | 13 ###############              | 7 ########                     |
| 1 to 2       | 7 ########                        | 12 ##############               | 6 #######                      |
| 2 to 5       | 12 ##############                 | 11 #############                | 10 ############                |
| 5 to 10      | 0                                 | 1 #                             | 0                              |
| 10 and above | 0                                 | 0                               | 0                              |
| count        | 72                                | 72                              | 72                             |
| median (%)   | -0.733                            | +0.455                          | -2.177                         |
| worst (%)    | -9.400                            | -8.798                          | -10.204                        |

### 6.4 Latch SLEEP_B to Q

The latch SLEEP_B to Q errors of the driver playback against the tree references fall in these bins.

| error (%)    | tt                                | ss                                | ff                             |
|--------------|-----------------------------------|-----------------------------------|--------------------------------|
| below -10    | 0                                 | 0                                 | 3 ###                          |
| -10 to -5    | 27 ############################## | 27 ############################## | 24 ########################### |
| -5 to -2     | 6 #######                         | 6 #######                         | 11 ############                |
| -2 to -1     | 3 ###                             | 0                                 | 7 ########                     |
| -1 to 0      | 0                                 | 0                                 | 3 ###                          |
| 0 to 1       | 15 #################              | 10 ###########                    | 5 ######                       |
| 1 to 2       | 6 #######                         | 15 #################              | 3 ###                          |
| 2 to 5       | 15 #################              | 14 ################               | 16 ##################          |
| 5 to 10      | 0                                 | 0                                 | 0                              |
| 10 and above | 0                                 | 0                                 | 0                              |
| count        | 72                                | 72                                | 72                             |
| median (%)   | -0.703                            | +0.654                            | -2.806                         |
| worst (%)    | -9.409                            | -8.795                            | -10.235                        |

### 6.5 Constraints

The constraint errors of the driver playback against the tree references fall in these bins.

| error (%)    | tt         | ss         | ff         |
|--------------|------------|------------|------------|
| below -10    |            |            |            |
| -10 to -5    |            |            |            |
| -5 to -2     |            |            |            |
| -2 to -1     |            |            |            |
| -1 to 0      |            |            |            |
| 0 to 1       |            |            |            |
| 1 to 2       |            |            |            |
| 2 to 5       |            |            |            |
| 5 to 10      |            |            |            |
| 10 and above |            |            |            |
| count        | no entries | no entries | no entries |
| median (%)   |            |            |            |
| worst (%)    |            |            |            |

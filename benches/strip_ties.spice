* STRIP TIES
* Strip nodes of a core with no hybrids, each tied down for the operating point.
.param tie = 10k
ra21 sa2_1 0 {tie}
ra22 sa2_2 0 {tie}
ra23 sa2_3 0 {tie}
ra24 sa2_4 0 {tie}
ra11 sa1_1 0 {tie}
ra12 sa1_2 0 {tie}
ra13 sa1_3 0 {tie}
ra14 sa1_4 0 {tie}
ra01 sa0_1 0 {tie}
ra02 sa0_2 0 {tie}
ra03 sa0_3 0 {tie}
ra04 sa0_4 0 {tie}
rb21 sb2_1 0 {tie}
rb22 sb2_2 0 {tie}
rb23 sb2_3 0 {tie}
rb24 sb2_4 0 {tie}
rb11 sb1_1 0 {tie}
rb12 sb1_2 0 {tie}
rb13 sb1_3 0 {tie}
rb14 sb1_4 0 {tie}
rb01 sb0_1 0 {tie}
rb02 sb0_2 0 {tie}
rb03 sb0_3 0 {tie}
rb04 sb0_4 0 {tie}

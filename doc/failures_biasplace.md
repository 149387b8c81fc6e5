# Failures met placing the bias reference in the core

- **Bias block taller than its region.** With its 45 um square C1 the new reference block is 67.6 um tall, while the free square left of the array is 60 um tall and the cells' decoupling C2 lie just above and below it. Fix: C1 is drawn 54.14 um by 37.4 um, which keeps the square's capacitance within 0.01 % (area and edge terms of cap_cmim), so the block is 56.24 um wide and exactly 60 um tall. The schematic's C1 carries the same size.

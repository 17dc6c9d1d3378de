* euler_order_1 : network whose rows need their gates in different orders
* Both rows are single chains, so each has exactly two gate orders. N runs
* A B C (Y, n1, n2, VSS) or C B A, P runs B A C (VDD, p1, p2, Y) or C A B.
* No order is common to both. With 0 breaks the best pairing is A B C over
* B A C, or C B A over C A B, with 2 split columns. The common order B A C
* costs 1 break in N (n2 n1 Y, then n2 VSS) and no split. Breaks count first,
* so the answer is 0 breaks and 2 split columns.
.SUBCKT euler_order_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMN1 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 n1 B n2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN3 n2 C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 VDD B p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP2 p1 A p2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP3 p2 C Y VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_order_1

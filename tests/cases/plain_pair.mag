magic
tech sky130A
magscale 1 2
timestamp 1797865486
<< nmos >>
rect 57 0 257 400
rect 313 0 513 400
rect 569 0 769 400
rect 825 0 1025 400
rect 1081 0 1281 400
rect 1337 0 1537 400
rect 1593 0 1793 400
rect 1849 0 2049 400
rect 2105 0 2305 400
rect 2361 0 2561 400
<< ndiff >>
rect 0 388 57 400
rect 0 12 12 388
rect 46 12 57 388
rect 0 0 57 12
rect 257 388 313 400
rect 257 12 268 388
rect 302 12 313 388
rect 257 0 313 12
rect 513 388 569 400
rect 513 12 524 388
rect 558 12 569 388
rect 513 0 569 12
rect 769 388 825 400
rect 769 12 780 388
rect 814 12 825 388
rect 769 0 825 12
rect 1025 388 1081 400
rect 1025 12 1036 388
rect 1070 12 1081 388
rect 1025 0 1081 12
rect 1281 388 1337 400
rect 1281 12 1292 388
rect 1326 12 1337 388
rect 1281 0 1337 12
rect 1537 388 1593 400
rect 1537 12 1548 388
rect 1582 12 1593 388
rect 1537 0 1593 12
rect 1793 388 1849 400
rect 1793 12 1804 388
rect 1838 12 1849 388
rect 1793 0 1849 12
rect 2049 388 2105 400
rect 2049 12 2060 388
rect 2094 12 2105 388
rect 2049 0 2105 12
rect 2305 388 2361 400
rect 2305 12 2316 388
rect 2350 12 2361 388
rect 2305 0 2361 12
rect 2561 388 2618 400
rect 2561 12 2572 388
rect 2606 12 2618 388
rect 2561 0 2618 12
<< ndiffc >>
rect 12 12 46 388
rect 268 12 302 388
rect 524 12 558 388
rect 780 12 814 388
rect 1036 12 1070 388
rect 1292 12 1326 388
rect 1548 12 1582 388
rect 1804 12 1838 388
rect 2060 12 2094 388
rect 2316 12 2350 388
rect 2572 12 2606 388
<< psubdiff >>
rect -200 1013 2818 1046
rect -200 -691 -167 1013
rect -133 946 2751 979
rect -133 -624 -100 946
rect 2718 -624 2751 946
rect -133 -657 2751 -624
rect 2785 -691 2818 1013
rect -200 -724 2818 -691
<< psubdiffcont >>
rect -167 979 2785 1013
rect -167 -657 -133 979
rect 2751 -657 2785 979
rect -167 -691 2785 -657
<< poly >>
rect 57 400 257 426
rect 313 400 513 426
rect 569 400 769 426
rect 825 400 1025 426
rect 1081 400 1281 426
rect 1337 400 1537 426
rect 1593 400 1793 426
rect 1849 400 2049 426
rect 2105 400 2305 426
rect 2361 400 2561 426
rect 57 -54 257 0
rect 57 -88 140 -54
rect 174 -88 257 -54
rect 57 -104 257 -88
rect 313 -54 513 0
rect 313 -88 396 -54
rect 430 -88 513 -54
rect 313 -104 513 -88
rect 569 -54 769 0
rect 569 -88 652 -54
rect 686 -88 769 -54
rect 569 -104 769 -88
rect 825 -54 1025 0
rect 825 -88 908 -54
rect 942 -88 1025 -54
rect 825 -104 1025 -88
rect 1081 -54 1281 0
rect 1081 -88 1164 -54
rect 1198 -88 1281 -54
rect 1081 -104 1281 -88
rect 1337 -54 1537 0
rect 1337 -88 1420 -54
rect 1454 -88 1537 -54
rect 1337 -104 1537 -88
rect 1593 -54 1793 0
rect 1593 -88 1676 -54
rect 1710 -88 1793 -54
rect 1593 -104 1793 -88
rect 1849 -54 2049 0
rect 1849 -88 1932 -54
rect 1966 -88 2049 -54
rect 1849 -104 2049 -88
rect 2105 -54 2305 0
rect 2105 -88 2188 -54
rect 2222 -88 2305 -54
rect 2105 -104 2305 -88
rect 2361 -54 2561 0
rect 2361 -88 2444 -54
rect 2478 -88 2561 -54
rect 2361 -104 2561 -88
<< polycont >>
rect 140 -88 174 -54
rect 396 -88 430 -54
rect 652 -88 686 -54
rect 908 -88 942 -54
rect 1164 -88 1198 -54
rect 1420 -88 1454 -54
rect 1676 -88 1710 -54
rect 1932 -88 1966 -54
rect 2188 -88 2222 -54
rect 2444 -88 2478 -54
<< locali >>
rect -200 1013 2818 1046
rect -200 -691 -167 1013
rect -133 946 2751 979
rect -133 -624 -100 946
rect 1036 823 1070 846
rect 524 683 558 706
rect 12 543 46 566
rect 12 388 46 509
rect 12 -4 46 12
rect 268 543 302 566
rect 268 388 302 509
rect 268 -4 302 12
rect 524 388 558 649
rect 524 -4 558 12
rect 780 543 814 566
rect 780 388 814 509
rect 780 -4 814 12
rect 1036 388 1070 789
rect 2060 823 2094 846
rect 1548 683 1582 706
rect 1036 -4 1070 12
rect 1292 543 1326 566
rect 1292 388 1326 509
rect 1292 -4 1326 12
rect 1548 388 1582 649
rect 1548 -4 1582 12
rect 1804 543 1838 566
rect 1804 388 1838 509
rect 1804 -4 1838 12
rect 2060 388 2094 789
rect 2060 -4 2094 12
rect 2316 543 2350 566
rect 2316 388 2350 509
rect 2316 -4 2350 12
rect 2572 543 2606 566
rect 2572 388 2606 509
rect 2572 -4 2606 12
rect 140 -54 174 -38
rect 140 -467 174 -88
rect 396 -54 430 -38
rect 396 -187 430 -88
rect 396 -244 430 -221
rect 652 -54 686 -38
rect 652 -187 686 -88
rect 652 -244 686 -221
rect 908 -54 942 -38
rect 908 -327 942 -88
rect 908 -384 942 -361
rect 1164 -54 1198 -38
rect 1164 -327 1198 -88
rect 1420 -54 1454 -38
rect 1420 -187 1454 -88
rect 1420 -244 1454 -221
rect 1676 -54 1710 -38
rect 1676 -187 1710 -88
rect 1676 -244 1710 -221
rect 1932 -54 1966 -38
rect 1164 -384 1198 -361
rect 1932 -327 1966 -88
rect 1932 -384 1966 -361
rect 2188 -54 2222 -38
rect 2188 -327 2222 -88
rect 2188 -384 2222 -361
rect 2444 -54 2478 -38
rect 140 -524 174 -501
rect 2444 -467 2478 -88
rect 2444 -524 2478 -501
rect 2718 -624 2751 946
rect -133 -657 2751 -624
rect 2785 -691 2818 1013
rect -200 -724 2818 -691
<< viali >>
rect -167 979 2785 1013
rect -167 -657 -133 979
rect 1036 789 1070 823
rect 524 649 558 683
rect 12 509 46 543
rect 268 509 302 543
rect 780 509 814 543
rect 2060 789 2094 823
rect 1548 649 1582 683
rect 1292 509 1326 543
rect 1804 509 1838 543
rect 2316 509 2350 543
rect 2572 509 2606 543
rect 396 -221 430 -187
rect 652 -221 686 -187
rect 908 -361 942 -327
rect 1420 -221 1454 -187
rect 1676 -221 1710 -187
rect 1164 -361 1198 -327
rect 1932 -361 1966 -327
rect 2188 -361 2222 -327
rect 140 -501 174 -467
rect 2444 -501 2478 -467
rect 2751 -657 2785 979
rect -167 -691 2785 -657
<< metal1 >>
rect -200 1013 2818 1046
rect -200 -691 -167 1013
rect -133 946 2751 979
rect -133 -444 -100 946
rect 0 823 2618 846
rect 0 789 1036 823
rect 1070 789 2060 823
rect 2094 789 2618 823
rect 0 766 2618 789
rect 0 683 2618 706
rect 0 649 524 683
rect 558 649 1548 683
rect 1582 649 2618 683
rect 0 626 2618 649
rect 0 543 2618 566
rect 0 509 12 543
rect 46 509 268 543
rect 302 509 780 543
rect 814 509 1292 543
rect 1326 509 1804 543
rect 1838 509 2316 543
rect 2350 509 2572 543
rect 2606 509 2618 543
rect 0 486 2618 509
rect 0 -187 2618 -164
rect 0 -221 396 -187
rect 430 -221 652 -187
rect 686 -221 1420 -187
rect 1454 -221 1676 -187
rect 1710 -221 2618 -187
rect 0 -244 2618 -221
rect 0 -327 2618 -304
rect 0 -361 908 -327
rect 942 -361 1164 -327
rect 1198 -361 1932 -327
rect 1966 -361 2188 -327
rect 2222 -361 2618 -327
rect 0 -384 2618 -361
rect 2718 -444 2751 946
rect -133 -467 2751 -444
rect -133 -501 140 -467
rect 174 -501 2444 -467
rect 2478 -501 2751 -467
rect -133 -524 2751 -501
rect -133 -624 -100 -524
rect 2718 -624 2751 -524
rect -133 -657 2751 -624
rect 2785 -691 2818 1013
rect -200 -724 2818 -691
<< labels >>
rlabel metal1 20 626 60 706 0 DA
port 1 nsew
rlabel metal1 20 766 60 846 0 DB
port 2 nsew
rlabel metal1 20 -244 60 -164 0 GA
port 3 nsew
rlabel metal1 20 -384 60 -304 0 GB
port 4 nsew
rlabel metal1 20 486 60 566 0 S
port 5 nsew
rlabel metal1 -200 -704 -100 -664 0 B
port 6 nsew
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797546215
<< checkpaint >>
rect -1202 -1260 8556 5211
rect -860 -1760 8201 -1260
rect -814 -1796 7482 -1760
<< nwell >>
rect 250 2954 1467 3769
rect 2393 2954 4961 3769
rect 5887 2954 7104 3769
<< psubdiff >>
rect 58 3927 7296 3951
rect 58 24 82 3927
rect 116 3869 7238 3893
rect 116 82 140 3869
rect 1626 3709 2234 3733
rect 1626 3675 1650 3709
rect 2210 3675 2234 3709
rect 1626 3651 2234 3675
rect 5120 3709 5728 3733
rect 5120 3675 5144 3709
rect 5704 3675 5728 3709
rect 5120 3651 5728 3675
rect 499 276 1398 300
rect 499 242 523 276
rect 1374 242 1398 276
rect 499 218 1398 242
rect 1856 276 5498 300
rect 1856 242 1880 276
rect 5474 242 5498 276
rect 1856 218 5498 242
rect 5956 276 6855 300
rect 5956 242 5980 276
rect 6831 242 6855 276
rect 5956 218 6855 242
rect 7214 82 7238 3869
rect 116 58 7238 82
rect 7272 24 7296 3927
rect 58 0 7296 24
<< nsubdiff >>
rect 359 3709 1358 3733
rect 359 3675 383 3709
rect 1334 3675 1358 3709
rect 359 3651 1358 3675
rect 2502 3709 4852 3733
rect 2502 3675 2526 3709
rect 4828 3675 4852 3709
rect 2502 3651 4852 3675
rect 5996 3709 6995 3733
rect 5996 3675 6020 3709
rect 6971 3675 6995 3709
rect 5996 3651 6995 3675
<< psubdiffcont >>
rect 82 3893 7272 3927
rect 82 58 116 3893
rect 1650 3675 2210 3709
rect 5144 3675 5704 3709
rect 523 242 1374 276
rect 1880 242 5474 276
rect 5980 242 6831 276
rect 7238 58 7272 3893
rect 82 24 7272 58
<< nsubdiffcont >>
rect 383 3675 1334 3709
rect 2526 3675 4828 3709
rect 6020 3675 6971 3709
<< locali >>
rect 74 3935 124 3943
rect 7230 3935 7280 3943
rect 66 3927 7288 3935
rect 66 3885 82 3927
rect 74 66 82 3885
rect 66 24 82 66
rect 116 3885 7238 3893
rect 116 66 124 3885
rect 367 3709 1350 3717
rect 367 3675 383 3709
rect 1334 3675 1350 3709
rect 367 3667 1350 3675
rect 1634 3709 2226 3717
rect 1634 3675 1650 3709
rect 2210 3675 2226 3709
rect 1634 3667 2226 3675
rect 2510 3709 4844 3717
rect 2510 3675 2526 3709
rect 4828 3675 4844 3709
rect 2510 3667 4844 3675
rect 5128 3709 5720 3717
rect 5128 3675 5144 3709
rect 5704 3675 5720 3709
rect 5128 3667 5720 3675
rect 6004 3709 6987 3717
rect 6004 3675 6020 3709
rect 6971 3675 6987 3709
rect 6004 3667 6987 3675
rect 706 3538 963 3572
rect 706 3044 740 3538
rect 1923 3529 2180 3563
rect 5270 3529 5431 3563
rect 6487 3538 6648 3572
rect 1666 3219 1789 3253
rect 1923 3053 1957 3529
rect 3174 3310 3297 3344
rect 4057 3310 4180 3344
rect 5397 3053 5431 3529
rect 5565 3219 5688 3253
rect 449 3010 572 3044
rect 740 3010 867 3044
rect 1135 3010 1258 3044
rect 1957 3019 2084 3053
rect 2592 3010 2715 3044
rect 2883 3010 3006 3044
rect 3465 3010 3588 3044
rect 3766 3010 3889 3044
rect 4348 3010 4471 3044
rect 4639 3010 4762 3044
rect 5174 3019 5397 3053
rect 6614 3044 6648 3538
rect 6096 3010 6219 3044
rect 6391 3010 6614 3044
rect 6782 3010 6905 3044
rect 1896 1098 2119 1132
rect 2291 1098 2414 1132
rect 2692 1098 3011 1132
rect 539 898 662 932
rect 830 898 1053 932
rect 796 422 830 898
rect 1225 698 1348 732
rect 1862 422 1896 1098
rect 3011 422 3045 1098
rect 796 388 957 422
rect 1862 388 2023 422
rect 2596 388 3045 422
rect 3169 1098 3584 1132
rect 3866 1098 4185 1132
rect 3135 422 3169 1098
rect 4185 422 4219 1098
rect 3135 388 3488 422
rect 3770 388 4219 422
rect 4343 1098 4758 1132
rect 4940 1098 5063 1132
rect 5331 1098 5458 1132
rect 4309 422 4343 1098
rect 5458 422 5492 1098
rect 6397 898 6524 932
rect 6692 898 6815 932
rect 6006 698 6129 732
rect 6524 422 6558 898
rect 4309 388 4662 422
rect 5235 388 5492 422
rect 6301 388 6558 422
rect 507 276 1390 284
rect 507 242 523 276
rect 1374 242 1390 276
rect 507 234 1390 242
rect 1864 276 5490 284
rect 1864 242 1880 276
rect 5474 242 5490 276
rect 1864 234 5490 242
rect 5964 276 6847 284
rect 5964 242 5980 276
rect 6831 242 6847 276
rect 5964 234 6847 242
rect 7230 66 7238 3885
rect 116 58 7238 66
rect 7272 3885 7288 3927
rect 7272 66 7280 3885
rect 7272 24 7288 66
rect 66 16 7288 24
rect 74 8 124 16
rect 7230 8 7280 16
<< viali >>
rect 82 3893 7272 3927
rect 82 58 116 3893
rect 383 3675 1334 3709
rect 1650 3675 2210 3709
rect 2526 3675 4828 3709
rect 5144 3675 5704 3709
rect 6020 3675 6971 3709
rect 1632 3219 1666 3253
rect 3140 3310 3174 3344
rect 4180 3310 4214 3344
rect 5688 3219 5722 3253
rect 415 3010 449 3044
rect 706 3010 740 3044
rect 1101 3010 1135 3044
rect 1923 3019 1957 3053
rect 2558 3010 2592 3044
rect 2849 3010 2883 3044
rect 3431 3010 3465 3044
rect 3889 3010 3923 3044
rect 4471 3010 4505 3044
rect 4762 3010 4796 3044
rect 5397 3019 5431 3053
rect 6219 3010 6253 3044
rect 6614 3010 6648 3044
rect 6905 3010 6939 3044
rect 1862 1098 1896 1132
rect 2257 1098 2291 1132
rect 3011 1098 3045 1132
rect 505 898 539 932
rect 796 898 830 932
rect 1191 698 1225 732
rect 3135 1098 3169 1132
rect 4185 1098 4219 1132
rect 4309 1098 4343 1132
rect 5063 1098 5097 1132
rect 5458 1098 5492 1132
rect 6524 898 6558 932
rect 6815 898 6849 932
rect 6129 698 6163 732
rect 523 242 1374 276
rect 1880 242 5474 276
rect 5980 242 6831 276
rect 7238 58 7272 3893
rect 82 24 7272 58
<< metal1 >>
rect 70 3927 7284 3939
rect 70 2928 82 3927
rect 116 3881 7238 3893
rect 116 2928 128 3881
rect 1705 3721 1751 3881
rect 5603 3721 5649 3881
rect 371 3718 1346 3721
rect 368 3666 374 3718
rect 426 3709 1291 3718
rect 426 3666 1291 3675
rect 1343 3666 1349 3718
rect 1638 3709 2222 3721
rect 2514 3718 4840 3721
rect 1638 3675 1650 3709
rect 2210 3675 2222 3709
rect 371 3663 1346 3666
rect 1638 3663 2222 3675
rect 2511 3666 2517 3718
rect 2569 3709 4785 3718
rect 2569 3666 4785 3675
rect 4837 3666 4843 3718
rect 5132 3709 5716 3721
rect 6008 3718 6983 3721
rect 5132 3675 5144 3709
rect 5704 3675 5716 3709
rect 2514 3663 4840 3666
rect 5132 3663 5716 3675
rect 6005 3666 6011 3718
rect 6063 3709 6928 3718
rect 6063 3666 6928 3675
rect 6980 3666 6986 3718
rect 6008 3663 6983 3666
rect 488 3091 534 3663
rect 70 2876 73 2928
rect 125 2876 128 2928
rect 70 2760 82 2876
rect 116 2760 128 2876
rect 70 2708 73 2760
rect 125 2708 128 2760
rect 70 2592 82 2708
rect 116 2592 128 2708
rect 70 2540 73 2592
rect 125 2540 128 2592
rect 70 2340 82 2540
rect 116 2340 128 2540
rect 409 3044 455 3056
rect 409 3010 415 3044
rect 449 3010 455 3044
rect 409 2514 455 3010
rect 406 2508 458 2514
rect 406 2450 458 2456
rect 496 2508 548 2514
rect 496 2450 548 2456
rect 70 2288 73 2340
rect 125 2288 128 2340
rect 70 2088 82 2288
rect 116 2088 128 2288
rect 70 2036 73 2088
rect 125 2036 128 2088
rect 70 1920 82 2036
rect 116 1920 128 2036
rect 70 1868 73 1920
rect 125 1868 128 1920
rect 70 1668 82 1868
rect 116 1668 128 1868
rect 70 1616 73 1668
rect 125 1616 128 1668
rect 70 1416 82 1616
rect 116 1416 128 1616
rect 70 1364 73 1416
rect 125 1364 128 1416
rect 70 24 82 1364
rect 116 70 128 1364
rect 499 932 545 2450
rect 576 2430 622 3491
rect 779 3091 825 3663
rect 700 3044 746 3056
rect 700 3010 706 3044
rect 740 3010 746 3044
rect 700 2430 746 3010
rect 787 2508 839 2514
rect 787 2450 839 2456
rect 573 2424 625 2430
rect 573 2366 625 2372
rect 663 2424 749 2430
rect 663 2366 749 2372
rect 499 898 505 932
rect 539 898 545 932
rect 499 886 545 898
rect 578 288 624 860
rect 666 460 712 2366
rect 790 932 836 2450
rect 875 2178 921 3491
rect 971 3091 1017 3663
rect 1174 3091 1220 3663
rect 1095 3044 1141 3056
rect 1095 3010 1101 3044
rect 1135 3010 1141 3044
rect 1095 2262 1141 3010
rect 962 2256 1014 2262
rect 962 2198 1014 2204
rect 1092 2256 1144 2262
rect 1092 2198 1144 2204
rect 1182 2256 1234 2262
rect 1182 2198 1234 2204
rect 872 2172 924 2178
rect 872 2114 924 2120
rect 790 898 796 932
rect 830 898 836 932
rect 790 886 836 898
rect 869 288 915 860
rect 965 460 1011 2198
rect 1061 288 1107 860
rect 1185 732 1231 2198
rect 1262 2178 1308 3491
rect 1705 3291 1751 3663
rect 1626 3253 1672 3265
rect 1626 3219 1632 3253
rect 1666 3219 1672 3253
rect 1626 2682 1672 3219
rect 1623 2676 1675 2682
rect 1623 2618 1675 2624
rect 1793 2514 1839 3491
rect 1917 3053 1963 3065
rect 1917 3019 1923 3053
rect 1957 3019 1963 3053
rect 1917 2850 1963 3019
rect 1914 2844 1966 2850
rect 1914 2786 1966 2792
rect 1917 2624 1963 2786
rect 1790 2508 1842 2514
rect 1790 2450 1842 2456
rect 1259 2172 1311 2178
rect 1259 2114 1311 2120
rect 1349 2172 1401 2178
rect 1349 2114 1401 2120
rect 1185 698 1191 732
rect 1225 698 1231 732
rect 1185 686 1231 698
rect 1264 288 1310 660
rect 1352 460 1398 2114
rect 1853 2004 1905 2010
rect 1853 1946 1905 1952
rect 1856 1132 1902 1946
rect 1996 1758 2042 3491
rect 2092 2682 2138 3491
rect 2089 2676 2141 2682
rect 2089 2618 2141 2624
rect 2188 1758 2234 3491
rect 2631 3091 2677 3663
rect 2552 3044 2598 3056
rect 2552 3010 2558 3044
rect 2592 3010 2598 3044
rect 2552 2682 2598 3010
rect 2549 2676 2601 2682
rect 2549 2618 2601 2624
rect 2719 2514 2765 3491
rect 2922 3091 2968 3663
rect 2843 3044 2889 3056
rect 2843 3010 2849 3044
rect 2883 3010 2889 3044
rect 2716 2508 2768 2514
rect 2716 2450 2768 2456
rect 2843 2010 2889 3010
rect 2840 2004 2892 2010
rect 2840 1946 2892 1952
rect 2638 1758 2684 1836
rect 2830 1758 2876 1836
rect 3010 1758 3056 3491
rect 3213 3391 3259 3663
rect 3134 3344 3180 3356
rect 3134 3310 3140 3344
rect 3174 3310 3180 3344
rect 3134 2010 3180 3310
rect 3301 2682 3347 3491
rect 3504 3091 3550 3663
rect 3425 3044 3471 3056
rect 3425 3010 3431 3044
rect 3465 3010 3471 3044
rect 3425 2850 3471 3010
rect 3422 2844 3474 2850
rect 3422 2786 3474 2792
rect 3298 2676 3350 2682
rect 3425 2624 3471 2786
rect 3592 2682 3638 3491
rect 3716 2850 3762 3491
rect 3804 3091 3850 3663
rect 3883 3044 3929 3056
rect 3883 3010 3889 3044
rect 3923 3010 3929 3044
rect 3713 2844 3765 2850
rect 3713 2786 3765 2792
rect 3589 2676 3641 2682
rect 3716 2624 3762 2786
rect 3883 2682 3929 3010
rect 4007 2850 4053 3491
rect 4095 3391 4141 3663
rect 4174 3344 4220 3356
rect 4174 3310 4180 3344
rect 4214 3310 4220 3344
rect 4004 2844 4056 2850
rect 4004 2786 4056 2792
rect 3880 2676 3932 2682
rect 4007 2624 4053 2786
rect 3298 2618 3350 2624
rect 3589 2618 3641 2624
rect 3880 2618 3932 2624
rect 4174 2010 4220 3310
rect 3131 2004 3183 2010
rect 3131 1946 3183 1952
rect 4171 2004 4223 2010
rect 4171 1946 4223 1952
rect 4298 1842 4344 3491
rect 4386 3091 4432 3663
rect 4465 3044 4511 3056
rect 4465 3010 4471 3044
rect 4505 3010 4511 3044
rect 4465 2010 4511 3010
rect 4589 2514 4635 3491
rect 4677 3091 4723 3663
rect 4756 3044 4802 3056
rect 4756 3010 4762 3044
rect 4796 3010 4802 3044
rect 4756 2850 4802 3010
rect 4753 2844 4805 2850
rect 4753 2786 4805 2792
rect 4756 2624 4802 2786
rect 4586 2508 4638 2514
rect 4586 2450 4638 2456
rect 4462 2004 4514 2010
rect 4462 1946 4514 1952
rect 5120 1842 5166 3491
rect 5216 2850 5262 3491
rect 5213 2844 5265 2850
rect 5213 2786 5265 2792
rect 5216 2624 5262 2786
rect 5312 1842 5358 3491
rect 5391 3053 5437 3065
rect 5391 3019 5397 3053
rect 5431 3019 5437 3053
rect 5391 2682 5437 3019
rect 5388 2676 5440 2682
rect 5388 2618 5440 2624
rect 5515 2514 5561 3491
rect 5603 3291 5649 3663
rect 5682 3253 5728 3265
rect 5682 3219 5688 3253
rect 5722 3219 5728 3253
rect 5682 2850 5728 3219
rect 5679 2844 5731 2850
rect 5679 2786 5731 2792
rect 5682 2624 5728 2786
rect 5512 2508 5564 2514
rect 5512 2450 5564 2456
rect 6046 2262 6092 3491
rect 6134 3091 6180 3663
rect 6337 3091 6383 3663
rect 6213 3044 6259 3056
rect 6213 3010 6219 3044
rect 6253 3010 6259 3044
rect 5953 2256 6005 2262
rect 5953 2198 6005 2204
rect 6043 2256 6095 2262
rect 6043 2198 6095 2204
rect 5449 2004 5501 2010
rect 5449 1946 5501 1952
rect 3301 1836 3353 1842
rect 3301 1778 3353 1784
rect 3493 1836 3545 1842
rect 3493 1778 3545 1784
rect 3809 1836 3861 1842
rect 3809 1778 3861 1784
rect 4001 1836 4053 1842
rect 4001 1778 4053 1784
rect 4295 1836 4347 1842
rect 5117 1836 5169 1842
rect 4295 1778 4347 1784
rect 1993 1752 2045 1758
rect 1993 1694 2045 1700
rect 2185 1752 2237 1758
rect 2185 1694 2237 1700
rect 2635 1752 2687 1758
rect 2635 1694 2687 1700
rect 2827 1752 2879 1758
rect 2827 1694 2879 1700
rect 3007 1752 3059 1758
rect 3007 1694 3059 1700
rect 2248 1416 2300 1422
rect 2248 1358 2300 1364
rect 2028 1266 2080 1272
rect 2028 1208 2080 1214
rect 1856 1098 1862 1132
rect 1896 1098 1902 1132
rect 1856 1086 1902 1098
rect 1935 288 1981 1060
rect 2031 460 2077 1208
rect 2251 1132 2297 1358
rect 2539 1266 2591 1272
rect 2539 1208 2591 1214
rect 2251 1098 2257 1132
rect 2291 1098 2297 1132
rect 2251 1086 2297 1098
rect 2127 288 2173 1060
rect 2330 288 2376 1060
rect 2418 288 2464 1060
rect 2542 460 2588 1208
rect 2638 460 2684 1694
rect 2731 1266 2783 1272
rect 2731 1208 2783 1214
rect 2734 460 2780 1208
rect 2830 460 2876 1694
rect 3126 1584 3178 1590
rect 3005 1506 3051 1584
rect 3126 1526 3178 1532
rect 3002 1500 3054 1506
rect 3002 1442 3054 1448
rect 2923 1266 2975 1272
rect 2923 1208 2975 1214
rect 2926 460 2972 1208
rect 3005 1132 3051 1442
rect 3005 1098 3011 1132
rect 3045 1098 3051 1132
rect 3005 1086 3051 1098
rect 3129 1132 3175 1526
rect 3205 1266 3257 1272
rect 3205 1208 3257 1214
rect 3129 1098 3135 1132
rect 3169 1098 3175 1132
rect 3129 1086 3175 1098
rect 3208 460 3254 1208
rect 3304 460 3350 1778
rect 3397 1266 3449 1272
rect 3397 1208 3449 1214
rect 3400 460 3446 1208
rect 3496 460 3542 1778
rect 3589 1266 3641 1272
rect 3589 1208 3641 1214
rect 3713 1266 3765 1272
rect 3713 1208 3765 1214
rect 3592 460 3638 1208
rect 3716 460 3762 1208
rect 3812 460 3858 1778
rect 3905 1266 3957 1272
rect 3905 1208 3957 1214
rect 3908 460 3954 1208
rect 4004 460 4050 1778
rect 4298 1700 4344 1778
rect 4478 1758 4524 1836
rect 4670 1758 4716 1836
rect 5117 1778 5169 1784
rect 5309 1836 5361 1842
rect 5309 1778 5361 1784
rect 4475 1752 4527 1758
rect 4475 1694 4527 1700
rect 4667 1752 4719 1758
rect 5120 1700 5166 1778
rect 5312 1700 5358 1778
rect 4667 1694 4719 1700
rect 4176 1584 4228 1590
rect 4176 1526 4228 1532
rect 4097 1266 4149 1272
rect 4097 1208 4149 1214
rect 4100 460 4146 1208
rect 4179 1132 4225 1526
rect 4303 1506 4349 1584
rect 4300 1500 4352 1506
rect 4300 1442 4352 1448
rect 4179 1098 4185 1132
rect 4219 1098 4225 1132
rect 4179 1086 4225 1098
rect 4303 1132 4349 1442
rect 4379 1266 4431 1272
rect 4379 1208 4431 1214
rect 4303 1098 4309 1132
rect 4343 1098 4349 1132
rect 4303 1086 4349 1098
rect 4382 460 4428 1208
rect 4478 460 4524 1694
rect 4571 1266 4623 1272
rect 4571 1208 4623 1214
rect 4574 460 4620 1208
rect 4670 460 4716 1694
rect 5054 1416 5106 1422
rect 5054 1358 5106 1364
rect 4763 1266 4815 1272
rect 4763 1208 4815 1214
rect 4766 460 4812 1208
rect 5057 1132 5103 1358
rect 5274 1266 5326 1272
rect 5274 1208 5326 1214
rect 5057 1098 5063 1132
rect 5097 1098 5103 1132
rect 5057 1086 5103 1098
rect 4890 288 4936 1060
rect 4978 288 5024 1060
rect 5181 288 5227 1060
rect 5277 460 5323 1208
rect 5452 1132 5498 1946
rect 5452 1098 5458 1132
rect 5492 1098 5498 1132
rect 5452 1086 5498 1098
rect 5373 288 5419 1060
rect 5956 460 6002 2198
rect 6213 2178 6259 3010
rect 6433 2262 6479 3491
rect 6529 3091 6575 3663
rect 6608 3044 6654 3056
rect 6608 3010 6614 3044
rect 6648 3010 6654 3044
rect 6515 2508 6567 2514
rect 6515 2450 6567 2456
rect 6430 2256 6482 2262
rect 6430 2198 6482 2204
rect 6120 2172 6172 2178
rect 6120 2114 6172 2120
rect 6210 2172 6262 2178
rect 6210 2114 6262 2120
rect 6340 2172 6392 2178
rect 6340 2114 6392 2120
rect 6123 732 6169 2114
rect 6123 698 6129 732
rect 6163 698 6169 732
rect 6123 686 6169 698
rect 6044 288 6090 660
rect 6247 288 6293 860
rect 6343 460 6389 2114
rect 6518 932 6564 2450
rect 6608 2430 6654 3010
rect 6732 2430 6778 3491
rect 6820 3091 6866 3663
rect 6899 3044 6945 3056
rect 6899 3010 6905 3044
rect 6939 3010 6945 3044
rect 6899 2514 6945 3010
rect 7226 2928 7238 3881
rect 7272 2928 7284 3927
rect 7226 2876 7229 2928
rect 7281 2876 7284 2928
rect 7226 2760 7238 2876
rect 7272 2760 7284 2876
rect 7226 2708 7229 2760
rect 7281 2708 7284 2760
rect 7226 2592 7238 2708
rect 7272 2592 7284 2708
rect 7226 2540 7229 2592
rect 7281 2540 7284 2592
rect 6806 2508 6858 2514
rect 6806 2450 6858 2456
rect 6896 2508 6948 2514
rect 6896 2450 6948 2456
rect 6605 2424 6691 2430
rect 6605 2366 6691 2372
rect 6729 2424 6781 2430
rect 6729 2366 6781 2372
rect 6518 898 6524 932
rect 6558 898 6564 932
rect 6518 886 6564 898
rect 6439 288 6485 860
rect 6642 460 6688 2366
rect 6809 932 6855 2450
rect 6809 898 6815 932
rect 6849 898 6855 932
rect 6809 886 6855 898
rect 7226 2340 7238 2540
rect 7272 2340 7284 2540
rect 7226 2288 7229 2340
rect 7281 2288 7284 2340
rect 7226 2088 7238 2288
rect 7272 2088 7284 2288
rect 7226 2036 7229 2088
rect 7281 2036 7284 2088
rect 7226 1920 7238 2036
rect 7272 1920 7284 2036
rect 7226 1868 7229 1920
rect 7281 1868 7284 1920
rect 7226 1668 7238 1868
rect 7272 1668 7284 1868
rect 7226 1616 7229 1668
rect 7281 1616 7284 1668
rect 7226 1416 7238 1616
rect 7272 1416 7284 1616
rect 7226 1364 7229 1416
rect 7281 1364 7284 1416
rect 6730 288 6776 860
rect 511 276 1386 288
rect 511 242 523 276
rect 1374 242 1386 276
rect 511 230 1386 242
rect 1868 276 5486 288
rect 1868 242 1880 276
rect 5474 242 5486 276
rect 1868 230 5486 242
rect 5968 276 6843 288
rect 5968 242 5980 276
rect 6831 242 6843 276
rect 5968 230 6843 242
rect 578 70 624 230
rect 869 70 915 230
rect 1061 70 1107 230
rect 1264 70 1310 230
rect 1935 70 1981 230
rect 2127 70 2173 230
rect 2330 70 2376 230
rect 2418 70 2464 230
rect 4890 70 4936 230
rect 4978 70 5024 230
rect 5181 70 5227 230
rect 5373 70 5419 230
rect 6044 70 6090 230
rect 6247 70 6293 230
rect 6439 70 6485 230
rect 6730 70 6776 230
rect 7226 70 7238 1364
rect 116 58 7238 70
rect 7272 24 7284 1364
rect 70 12 7284 24
<< via1 >>
rect 374 3709 426 3718
rect 1291 3709 1343 3718
rect 374 3675 383 3709
rect 383 3675 426 3709
rect 1291 3675 1334 3709
rect 1334 3675 1343 3709
rect 374 3666 426 3675
rect 1291 3666 1343 3675
rect 2517 3709 2569 3718
rect 4785 3709 4837 3718
rect 2517 3675 2526 3709
rect 2526 3675 2569 3709
rect 4785 3675 4828 3709
rect 4828 3675 4837 3709
rect 2517 3666 2569 3675
rect 4785 3666 4837 3675
rect 6011 3709 6063 3718
rect 6928 3709 6980 3718
rect 6011 3675 6020 3709
rect 6020 3675 6063 3709
rect 6928 3675 6971 3709
rect 6971 3675 6980 3709
rect 6011 3666 6063 3675
rect 6928 3666 6980 3675
rect 73 2876 82 2928
rect 82 2876 116 2928
rect 116 2876 125 2928
rect 73 2708 82 2760
rect 82 2708 116 2760
rect 116 2708 125 2760
rect 73 2540 82 2592
rect 82 2540 116 2592
rect 116 2540 125 2592
rect 406 2456 458 2508
rect 496 2456 548 2508
rect 73 2288 82 2340
rect 82 2288 116 2340
rect 116 2288 125 2340
rect 73 2036 82 2088
rect 82 2036 116 2088
rect 116 2036 125 2088
rect 73 1868 82 1920
rect 82 1868 116 1920
rect 116 1868 125 1920
rect 73 1616 82 1668
rect 82 1616 116 1668
rect 116 1616 125 1668
rect 73 1364 82 1416
rect 82 1364 116 1416
rect 116 1364 125 1416
rect 787 2456 839 2508
rect 573 2372 625 2424
rect 663 2372 749 2424
rect 962 2204 1014 2256
rect 1092 2204 1144 2256
rect 1182 2204 1234 2256
rect 872 2120 924 2172
rect 1623 2624 1675 2676
rect 1914 2792 1966 2844
rect 1790 2456 1842 2508
rect 1259 2120 1311 2172
rect 1349 2120 1401 2172
rect 1853 1952 1905 2004
rect 2089 2624 2141 2676
rect 2549 2624 2601 2676
rect 2716 2456 2768 2508
rect 2840 1952 2892 2004
rect 3422 2792 3474 2844
rect 3298 2624 3350 2676
rect 3713 2792 3765 2844
rect 3589 2624 3641 2676
rect 4004 2792 4056 2844
rect 3880 2624 3932 2676
rect 3131 1952 3183 2004
rect 4171 1952 4223 2004
rect 4753 2792 4805 2844
rect 4586 2456 4638 2508
rect 4462 1952 4514 2004
rect 5213 2792 5265 2844
rect 5388 2624 5440 2676
rect 5679 2792 5731 2844
rect 5512 2456 5564 2508
rect 5953 2204 6005 2256
rect 6043 2204 6095 2256
rect 5449 1952 5501 2004
rect 3301 1784 3353 1836
rect 3493 1784 3545 1836
rect 3809 1784 3861 1836
rect 4001 1784 4053 1836
rect 4295 1784 4347 1836
rect 1993 1700 2045 1752
rect 2185 1700 2237 1752
rect 2635 1700 2687 1752
rect 2827 1700 2879 1752
rect 3007 1700 3059 1752
rect 2248 1364 2300 1416
rect 2028 1214 2080 1266
rect 2539 1214 2591 1266
rect 2731 1214 2783 1266
rect 3126 1532 3178 1584
rect 3002 1448 3054 1500
rect 2923 1214 2975 1266
rect 3205 1214 3257 1266
rect 3397 1214 3449 1266
rect 3589 1214 3641 1266
rect 3713 1214 3765 1266
rect 3905 1214 3957 1266
rect 5117 1784 5169 1836
rect 5309 1784 5361 1836
rect 4475 1700 4527 1752
rect 4667 1700 4719 1752
rect 4176 1532 4228 1584
rect 4097 1214 4149 1266
rect 4300 1448 4352 1500
rect 4379 1214 4431 1266
rect 4571 1214 4623 1266
rect 5054 1364 5106 1416
rect 4763 1214 4815 1266
rect 5274 1214 5326 1266
rect 6515 2456 6567 2508
rect 6430 2204 6482 2256
rect 6120 2120 6172 2172
rect 6210 2120 6262 2172
rect 6340 2120 6392 2172
rect 7229 2876 7238 2928
rect 7238 2876 7272 2928
rect 7272 2876 7281 2928
rect 7229 2708 7238 2760
rect 7238 2708 7272 2760
rect 7272 2708 7281 2760
rect 7229 2540 7238 2592
rect 7238 2540 7272 2592
rect 7272 2540 7281 2592
rect 6806 2456 6858 2508
rect 6896 2456 6948 2508
rect 6605 2372 6691 2424
rect 6729 2372 6781 2424
rect 7229 2288 7238 2340
rect 7238 2288 7272 2340
rect 7272 2288 7281 2340
rect 7229 2036 7238 2088
rect 7238 2036 7272 2088
rect 7272 2036 7281 2088
rect 7229 1868 7238 1920
rect 7238 1868 7272 1920
rect 7272 1868 7281 1920
rect 7229 1616 7238 1668
rect 7238 1616 7272 1668
rect 7272 1616 7281 1668
rect 7229 1364 7238 1416
rect 7238 1364 7272 1416
rect 7272 1364 7281 1416
<< metal2 >>
rect 368 3666 374 3718
rect 426 3666 1291 3718
rect 1343 3666 2517 3718
rect 2569 3666 4785 3718
rect 4837 3666 6011 3718
rect 6063 3666 6928 3718
rect 6980 3666 6986 3718
rect 67 2916 73 2928
rect 59 2888 73 2916
rect 67 2876 73 2888
rect 125 2916 131 2928
rect 7223 2916 7229 2928
rect 125 2888 7229 2916
rect 125 2876 131 2888
rect 7223 2876 7229 2888
rect 7281 2916 7287 2928
rect 7281 2888 7295 2916
rect 7281 2876 7287 2888
rect 1908 2832 1914 2844
rect 1900 2804 1914 2832
rect 1908 2792 1914 2804
rect 1966 2832 1972 2844
rect 3416 2832 3422 2844
rect 1966 2804 3422 2832
rect 1966 2792 1972 2804
rect 3416 2792 3422 2804
rect 3474 2832 3480 2844
rect 3707 2832 3713 2844
rect 3474 2804 3713 2832
rect 3474 2792 3480 2804
rect 3707 2792 3713 2804
rect 3765 2832 3771 2844
rect 3998 2832 4004 2844
rect 3765 2804 4004 2832
rect 3765 2792 3771 2804
rect 3998 2792 4004 2804
rect 4056 2832 4062 2844
rect 4747 2832 4753 2844
rect 4056 2804 4753 2832
rect 4056 2792 4062 2804
rect 4747 2792 4753 2804
rect 4805 2832 4811 2844
rect 5207 2832 5213 2844
rect 4805 2804 5213 2832
rect 4805 2792 4811 2804
rect 5207 2792 5213 2804
rect 5265 2832 5271 2844
rect 5673 2832 5679 2844
rect 5265 2804 5679 2832
rect 5265 2792 5271 2804
rect 5673 2792 5679 2804
rect 5731 2832 5737 2844
rect 5731 2804 5745 2832
rect 5731 2792 5737 2804
rect 67 2748 73 2760
rect 59 2720 73 2748
rect 67 2708 73 2720
rect 125 2748 131 2760
rect 7223 2748 7229 2760
rect 125 2720 7229 2748
rect 125 2708 131 2720
rect 7223 2708 7229 2720
rect 7281 2748 7287 2760
rect 7281 2720 7295 2748
rect 7281 2708 7287 2720
rect 1617 2664 1623 2676
rect 1609 2636 1623 2664
rect 1617 2624 1623 2636
rect 1675 2664 1681 2676
rect 2083 2664 2089 2676
rect 1675 2636 2089 2664
rect 1675 2624 1681 2636
rect 2083 2624 2089 2636
rect 2141 2664 2147 2676
rect 2543 2664 2549 2676
rect 2141 2636 2549 2664
rect 2141 2624 2147 2636
rect 2543 2624 2549 2636
rect 2601 2664 2607 2676
rect 3292 2664 3298 2676
rect 2601 2636 3298 2664
rect 2601 2624 2607 2636
rect 3292 2624 3298 2636
rect 3350 2664 3356 2676
rect 3583 2664 3589 2676
rect 3350 2636 3589 2664
rect 3350 2624 3356 2636
rect 3583 2624 3589 2636
rect 3641 2664 3647 2676
rect 3874 2664 3880 2676
rect 3641 2636 3880 2664
rect 3641 2624 3647 2636
rect 3874 2624 3880 2636
rect 3932 2664 3938 2676
rect 5382 2664 5388 2676
rect 3932 2636 5388 2664
rect 3932 2624 3938 2636
rect 5382 2624 5388 2636
rect 5440 2664 5446 2676
rect 5440 2636 5454 2664
rect 5440 2624 5446 2636
rect 67 2580 73 2592
rect 59 2552 73 2580
rect 67 2540 73 2552
rect 125 2580 131 2592
rect 7223 2580 7229 2592
rect 125 2552 7229 2580
rect 125 2540 131 2552
rect 7223 2540 7229 2552
rect 7281 2580 7287 2592
rect 7281 2552 7295 2580
rect 7281 2540 7287 2552
rect 400 2496 406 2508
rect 392 2468 406 2496
rect 400 2456 406 2468
rect 458 2456 496 2508
rect 548 2496 554 2508
rect 781 2496 787 2508
rect 548 2468 787 2496
rect 548 2456 554 2468
rect 781 2456 787 2468
rect 839 2496 845 2508
rect 1784 2496 1790 2508
rect 839 2468 1790 2496
rect 839 2456 845 2468
rect 1784 2456 1790 2468
rect 1842 2496 1848 2508
rect 2710 2496 2716 2508
rect 1842 2468 2716 2496
rect 1842 2456 1848 2468
rect 2710 2456 2716 2468
rect 2768 2496 2774 2508
rect 4580 2496 4586 2508
rect 2768 2468 2782 2496
rect 4572 2468 4586 2496
rect 2768 2456 2774 2468
rect 4580 2456 4586 2468
rect 4638 2496 4644 2508
rect 5506 2496 5512 2508
rect 4638 2468 5512 2496
rect 4638 2456 4644 2468
rect 5506 2456 5512 2468
rect 5564 2496 5570 2508
rect 6509 2496 6515 2508
rect 5564 2468 6515 2496
rect 5564 2456 5570 2468
rect 6509 2456 6515 2468
rect 6567 2496 6573 2508
rect 6800 2496 6806 2508
rect 6567 2468 6806 2496
rect 6567 2456 6573 2468
rect 6800 2456 6806 2468
rect 6858 2456 6896 2508
rect 6948 2496 6954 2508
rect 6948 2468 6962 2496
rect 6948 2456 6954 2468
rect 567 2412 573 2424
rect 559 2384 573 2412
rect 567 2372 573 2384
rect 625 2372 663 2424
rect 749 2412 755 2424
rect 6599 2412 6605 2424
rect 749 2384 763 2412
rect 6591 2384 6605 2412
rect 749 2372 755 2384
rect 6599 2372 6605 2384
rect 6691 2372 6729 2424
rect 6781 2412 6787 2424
rect 6781 2384 6795 2412
rect 6781 2372 6787 2384
rect 67 2328 73 2340
rect 59 2300 73 2328
rect 67 2288 73 2300
rect 125 2328 131 2340
rect 7223 2328 7229 2340
rect 125 2300 7229 2328
rect 125 2288 131 2300
rect 7223 2288 7229 2300
rect 7281 2328 7287 2340
rect 7281 2300 7295 2328
rect 7281 2288 7287 2300
rect 956 2244 962 2256
rect 200 2216 962 2244
rect 956 2204 962 2216
rect 1014 2244 1020 2256
rect 1086 2244 1092 2256
rect 1014 2216 1092 2244
rect 1014 2204 1020 2216
rect 1086 2204 1092 2216
rect 1144 2204 1182 2256
rect 1234 2244 1240 2256
rect 5947 2244 5953 2256
rect 1234 2216 5953 2244
rect 1234 2204 1240 2216
rect 5947 2204 5953 2216
rect 6005 2204 6043 2256
rect 6095 2244 6101 2256
rect 6424 2244 6430 2256
rect 6095 2216 6430 2244
rect 6095 2204 6101 2216
rect 6424 2204 6430 2216
rect 6482 2244 6488 2256
rect 6482 2216 7154 2244
rect 6482 2204 6488 2216
rect 866 2160 872 2172
rect 200 2132 872 2160
rect 866 2120 872 2132
rect 924 2160 930 2172
rect 1253 2160 1259 2172
rect 924 2132 1259 2160
rect 924 2120 930 2132
rect 1253 2120 1259 2132
rect 1311 2120 1349 2172
rect 1401 2160 1407 2172
rect 6114 2160 6120 2172
rect 1401 2132 6120 2160
rect 1401 2120 1407 2132
rect 6114 2120 6120 2132
rect 6172 2120 6210 2172
rect 6262 2160 6268 2172
rect 6334 2160 6340 2172
rect 6262 2132 6340 2160
rect 6262 2120 6268 2132
rect 6334 2120 6340 2132
rect 6392 2160 6398 2172
rect 6392 2132 7154 2160
rect 6392 2120 6398 2132
rect 67 2076 73 2088
rect 59 2048 73 2076
rect 67 2036 73 2048
rect 125 2076 131 2088
rect 7223 2076 7229 2088
rect 125 2048 7229 2076
rect 125 2036 131 2048
rect 7223 2036 7229 2048
rect 7281 2076 7287 2088
rect 7281 2048 7295 2076
rect 7281 2036 7287 2048
rect 1847 1992 1853 2004
rect 200 1964 1853 1992
rect 1847 1952 1853 1964
rect 1905 1992 1911 2004
rect 2834 1992 2840 2004
rect 1905 1964 2840 1992
rect 1905 1952 1911 1964
rect 2834 1952 2840 1964
rect 2892 1992 2898 2004
rect 3125 1992 3131 2004
rect 2892 1964 3131 1992
rect 2892 1952 2898 1964
rect 3125 1952 3131 1964
rect 3183 1992 3189 2004
rect 4165 1992 4171 2004
rect 3183 1964 4171 1992
rect 3183 1952 3189 1964
rect 4165 1952 4171 1964
rect 4223 1992 4229 2004
rect 4456 1992 4462 2004
rect 4223 1964 4462 1992
rect 4223 1952 4229 1964
rect 4456 1952 4462 1964
rect 4514 1992 4520 2004
rect 5443 1992 5449 2004
rect 4514 1964 5449 1992
rect 4514 1952 4520 1964
rect 5443 1952 5449 1964
rect 5501 1992 5507 2004
rect 5501 1964 5515 1992
rect 5501 1952 5507 1964
rect 67 1908 73 1920
rect 59 1880 73 1908
rect 67 1868 73 1880
rect 125 1908 131 1920
rect 7223 1908 7229 1920
rect 125 1880 7229 1908
rect 125 1868 131 1880
rect 7223 1868 7229 1880
rect 7281 1908 7287 1920
rect 7281 1880 7295 1908
rect 7281 1868 7287 1880
rect 3295 1824 3301 1836
rect 2621 1796 3301 1824
rect 3295 1784 3301 1796
rect 3353 1824 3359 1836
rect 3487 1824 3493 1836
rect 3353 1796 3493 1824
rect 3353 1784 3359 1796
rect 3487 1784 3493 1796
rect 3545 1824 3551 1836
rect 3803 1824 3809 1836
rect 3545 1796 3809 1824
rect 3545 1784 3551 1796
rect 3803 1784 3809 1796
rect 3861 1824 3867 1836
rect 3995 1824 4001 1836
rect 3861 1796 4001 1824
rect 3861 1784 3867 1796
rect 3995 1784 4001 1796
rect 4053 1824 4059 1836
rect 4289 1824 4295 1836
rect 4053 1796 4295 1824
rect 4053 1784 4059 1796
rect 4289 1784 4295 1796
rect 4347 1824 4353 1836
rect 5111 1824 5117 1836
rect 4347 1796 5117 1824
rect 4347 1784 4353 1796
rect 5111 1784 5117 1796
rect 5169 1824 5175 1836
rect 5303 1824 5309 1836
rect 5169 1796 5309 1824
rect 5169 1784 5175 1796
rect 5303 1784 5309 1796
rect 5361 1824 5367 1836
rect 5361 1796 5375 1824
rect 5361 1784 5367 1796
rect 1987 1740 1993 1752
rect 1979 1712 1993 1740
rect 1987 1700 1993 1712
rect 2045 1740 2051 1752
rect 2179 1740 2185 1752
rect 2045 1712 2185 1740
rect 2045 1700 2051 1712
rect 2179 1700 2185 1712
rect 2237 1740 2243 1752
rect 2629 1740 2635 1752
rect 2237 1712 2635 1740
rect 2237 1700 2243 1712
rect 2629 1700 2635 1712
rect 2687 1740 2693 1752
rect 2821 1740 2827 1752
rect 2687 1712 2827 1740
rect 2687 1700 2693 1712
rect 2821 1700 2827 1712
rect 2879 1740 2885 1752
rect 3001 1740 3007 1752
rect 2879 1712 3007 1740
rect 2879 1700 2885 1712
rect 3001 1700 3007 1712
rect 3059 1740 3065 1752
rect 4469 1740 4475 1752
rect 3059 1712 4475 1740
rect 3059 1700 3065 1712
rect 4469 1700 4475 1712
rect 4527 1740 4533 1752
rect 4661 1740 4667 1752
rect 4527 1712 4667 1740
rect 4527 1700 4533 1712
rect 4661 1700 4667 1712
rect 4719 1740 4725 1752
rect 4719 1712 4733 1740
rect 4719 1700 4725 1712
rect 67 1656 73 1668
rect 59 1628 73 1656
rect 67 1616 73 1628
rect 125 1656 131 1668
rect 7223 1656 7229 1668
rect 125 1628 7229 1656
rect 125 1616 131 1628
rect 7223 1616 7229 1628
rect 7281 1656 7287 1668
rect 7281 1628 7295 1656
rect 7281 1616 7287 1628
rect 3120 1572 3126 1584
rect 200 1544 3126 1572
rect 3120 1532 3126 1544
rect 3178 1572 3184 1584
rect 4170 1572 4176 1584
rect 3178 1544 4176 1572
rect 3178 1532 3184 1544
rect 4170 1532 4176 1544
rect 4228 1572 4234 1584
rect 4228 1544 4366 1572
rect 4228 1532 4234 1544
rect 2996 1488 3002 1500
rect 200 1460 3002 1488
rect 2996 1448 3002 1460
rect 3054 1488 3060 1500
rect 4294 1488 4300 1500
rect 3054 1460 4300 1488
rect 3054 1448 3060 1460
rect 4294 1448 4300 1460
rect 4352 1488 4358 1500
rect 4352 1460 4366 1488
rect 4352 1448 4358 1460
rect 67 1404 73 1416
rect 59 1376 73 1404
rect 67 1364 73 1376
rect 125 1404 131 1416
rect 2242 1404 2248 1416
rect 125 1376 2248 1404
rect 125 1364 131 1376
rect 2242 1364 2248 1376
rect 2300 1404 2306 1416
rect 5048 1404 5054 1416
rect 2300 1376 5054 1404
rect 2300 1364 2306 1376
rect 5048 1364 5054 1376
rect 5106 1404 5112 1416
rect 7223 1404 7229 1416
rect 5106 1376 7229 1404
rect 5106 1364 5112 1376
rect 7223 1364 7229 1376
rect 7281 1404 7287 1416
rect 7281 1376 7295 1404
rect 7281 1364 7287 1376
rect 2014 1266 5340 1320
rect 2014 1214 2028 1266
rect 2080 1214 2539 1266
rect 2591 1214 2731 1266
rect 2783 1214 2923 1266
rect 2975 1214 3205 1266
rect 3257 1214 3397 1266
rect 3449 1214 3589 1266
rect 3641 1214 3713 1266
rect 3765 1214 3905 1266
rect 3957 1214 4097 1266
rect 4149 1214 4379 1266
rect 4431 1214 4571 1266
rect 4623 1214 4763 1266
rect 4815 1214 5274 1266
rect 5326 1214 5340 1266
rect 2014 1160 5340 1214
use sky130_fd_pr__nfet_01v8_2AGPNU  M0A
timestamp 1797546215
transform 1 0 2054 0 1 760
box -125 -388 125 388
use sky130_fd_pr__nfet_01v8_2AGPNU  M0B
timestamp 1797546215
transform 1 0 5300 0 1 760
box -125 -388 125 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M1A
timestamp 1797546215
transform 1 0 2757 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M1B
timestamp 1797546215
transform 1 0 4597 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M2A
timestamp 1797546215
transform 1 0 3423 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_N7Q89P  M2B
timestamp 1797546215
transform 1 0 3931 0 1 760
box -221 -388 221 388
use sky130_fd_pr__nfet_01v8_M7GPNS  M3
timestamp 1797546215
transform 1 0 2115 0 1 3291
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_M7GPNS  M4
timestamp 1797546215
transform 1 0 5239 0 1 3291
box -125 -288 125 288
use sky130_fd_pr__pfet_01v8_LEJZMV  M5
timestamp 1797546215
transform 1 0 3571 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_LEJZMV  M6
timestamp 1797546215
transform 1 0 3783 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_F89YZW  M7
timestamp 1797546215
transform 1 0 3280 0 1 3405
box -109 -114 109 148
use sky130_fd_pr__pfet_01v8_F89YZW  M8
timestamp 1797546215
transform 1 0 4074 0 1 3405
box -109 -114 109 148
use sky130_fd_pr__pfet_01v8_LEJZMV  M9
timestamp 1797546215
transform 1 0 2989 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_LEJZMV  M10
timestamp 1797546215
transform 1 0 4365 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_LEJZMV  M11
timestamp 1797546215
transform 1 0 2698 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_LQK7BE  M12
timestamp 1797546215
transform 1 0 1772 0 1 3360
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_LEJZMV  M13
timestamp 1797546215
transform 1 0 4656 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_LQK7BE  M14
timestamp 1797546215
transform 1 0 5582 0 1 3360
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_LEJZMV  M15
timestamp 1797546215
transform 1 0 1241 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__pfet_01v8_LEJZMV  M16
timestamp 1797546215
transform 1 0 6113 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_2NH9RW  M17
timestamp 1797546215
transform 1 0 1331 0 1 591
box -73 -157 73 157
use sky130_fd_pr__nfet_01v8_2NH9RW  M18
timestamp 1797546215
transform 1 0 6023 0 1 591
box -73 -157 73 157
use sky130_fd_pr__nfet_01v8_2YRLRU  M19
timestamp 1797546215
transform 1 0 988 0 1 660
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_2YRLRU  M20
timestamp 1797546215
transform 1 0 6366 0 1 660
box -125 -288 125 288
use sky130_fd_pr__pfet_01v8_LEJZMV  M21
timestamp 1797546215
transform 1 0 555 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_2YDWNU  M22
timestamp 1797546215
transform 1 0 645 0 1 691
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_LEJZMV  M23
timestamp 1797546215
transform 1 0 6799 0 1 3255
box -109 -264 109 298
use sky130_fd_pr__nfet_01v8_2YDWNU  M24
timestamp 1797546215
transform 1 0 6709 0 1 691
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_PEJZMM  M25
timestamp 1797546215
transform 1 0 898 0 1 3291
box -161 -300 161 300
use sky130_fd_pr__pfet_01v8_PEJZMM  M26
timestamp 1797546215
transform 1 0 6456 0 1 3291
box -161 -300 161 300
use sky130_fd_pr__nfet_01v8_2A4RNU  MD1
timestamp 1797546215
transform 1 0 2397 0 1 791
box -73 -357 73 357
use sky130_fd_pr__nfet_01v8_2A4RNU  MD2
timestamp 1797546215
transform 1 0 4957 0 1 791
box -73 -357 73 357
<< labels >>
rlabel metal2 2034 1230 2054 1250 0 tail
rlabel metal2 1999 1716 2019 1736 0 dn
rlabel metal2 579 2388 599 2408 0 snb
rlabel metal2 2641 1800 2661 1820 0 dp
rlabel metal2 6611 2388 6631 2408 0 spb
rlabel metal2 1629 2640 1649 2660 0 xn
rlabel metal2 1920 2808 1940 2828 0 xp
rlabel metal2 412 2472 432 2492 0 sn
rlabel metal2 4592 2472 4612 2492 0 sp
rlabel metal2 210 1464 230 1484 0 inp
port 1 nsew
rlabel metal2 210 1548 230 1568 0 inn
port 2 nsew
rlabel metal2 210 1968 230 1988 0 clk
port 3 nsew
rlabel metal2 7124 2136 7144 2156 0 outp
port 4 nsew
rlabel metal2 7124 2220 7144 2240 0 outn
port 5 nsew
rlabel metal1 6485 3682 6505 3702 0 VDD
port 6 nsew
rlabel metal1 289 31 309 51 0 VSS
port 7 nsew
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797438267
<< checkpaint >>
rect -1260 -1260 12033 4446
<< nwell >>
rect 1232 182 3146 1000
rect 7815 182 9574 1000
<< psubdiff >>
rect 0 3162 10773 3186
rect 0 24 24 3162
rect 58 3104 10715 3128
rect 58 82 82 3104
rect 241 276 1133 300
rect 241 242 265 276
rect 1109 242 1133 276
rect 241 218 1133 242
rect 3305 276 7716 300
rect 3305 242 3329 276
rect 7692 242 7716 276
rect 3305 218 7716 242
rect 9733 276 10532 300
rect 9733 242 9757 276
rect 10508 242 10532 276
rect 9733 218 10532 242
rect 10691 82 10715 3104
rect 58 58 10715 82
rect 10749 24 10773 3162
rect 0 0 10773 24
<< nsubdiff >>
rect 1271 276 3087 300
rect 1271 242 1295 276
rect 3063 242 3087 276
rect 1271 218 3087 242
rect 7854 276 9515 300
rect 7854 242 7878 276
rect 9491 242 9515 276
rect 7854 218 9515 242
<< psubdiffcont >>
rect 24 3128 10749 3162
rect 24 58 58 3128
rect 265 242 1109 276
rect 3329 242 7692 276
rect 9757 242 10508 276
rect 10715 58 10749 3128
rect 24 24 10749 58
<< nsubdiffcont >>
rect 1295 242 3063 276
rect 7878 242 9491 276
<< locali >>
rect 16 3170 66 3178
rect 10707 3170 10757 3178
rect 8 3162 10765 3170
rect 8 3120 24 3162
rect 16 66 24 3120
rect 8 24 24 66
rect 58 3120 10715 3128
rect 58 66 66 3120
rect 567 898 790 932
rect 1455 907 1678 941
rect 1877 907 2000 941
rect 2195 907 2318 941
rect 285 698 408 732
rect 533 422 567 898
rect 953 698 1076 732
rect 533 388 694 422
rect 1421 413 1455 907
rect 3349 898 3472 932
rect 3631 898 3854 932
rect 4017 898 4155 932
rect 4329 898 4821 932
rect 4995 898 5487 932
rect 5689 898 6181 932
rect 6324 898 6816 932
rect 6959 898 7097 932
rect 7325 898 7452 932
rect 7580 898 7703 932
rect 8661 907 8784 941
rect 8948 907 9071 941
rect 9335 907 9462 941
rect 2513 607 2636 641
rect 2831 607 2954 641
rect 3597 422 3631 898
rect 7452 422 7486 898
rect 8087 607 8210 641
rect 8374 607 8497 641
rect 1421 379 1582 413
rect 3597 388 3758 422
rect 7229 388 7486 422
rect 9462 413 9496 907
rect 10141 898 10268 932
rect 9790 698 9913 732
rect 10268 422 10302 898
rect 10396 698 10519 732
rect 9239 379 9496 413
rect 10045 388 10302 422
rect 249 276 1125 284
rect 249 242 265 276
rect 1109 242 1125 276
rect 249 234 1125 242
rect 1279 276 3079 284
rect 1279 242 1295 276
rect 3063 242 3079 276
rect 1279 234 3079 242
rect 3313 276 7708 284
rect 3313 242 3329 276
rect 7692 242 7708 276
rect 3313 234 7708 242
rect 7862 276 9507 284
rect 7862 242 7878 276
rect 9491 242 9507 276
rect 7862 234 9507 242
rect 9741 276 10524 284
rect 9741 242 9757 276
rect 10508 242 10524 276
rect 9741 234 10524 242
rect 10707 66 10715 3120
rect 58 58 10715 66
rect 10749 3120 10765 3162
rect 10749 66 10757 3120
rect 10749 24 10765 66
rect 8 16 10765 24
rect 16 8 66 16
rect 10707 8 10757 16
<< viali >>
rect 24 3128 10749 3162
rect 24 58 58 3128
rect 533 898 567 932
rect 1421 907 1455 941
rect 1843 907 1877 941
rect 2161 907 2195 941
rect 251 698 285 732
rect 919 698 953 732
rect 3315 898 3349 932
rect 3597 898 3631 932
rect 3983 898 4017 932
rect 4295 898 4329 932
rect 4961 898 4995 932
rect 6181 898 6215 932
rect 6816 898 6850 932
rect 7097 898 7131 932
rect 7452 898 7486 932
rect 7703 898 7737 932
rect 8784 907 8818 941
rect 9071 907 9105 941
rect 9462 907 9496 941
rect 2479 607 2513 641
rect 2797 607 2831 641
rect 8210 607 8244 641
rect 8497 607 8531 641
rect 10268 898 10302 932
rect 9913 698 9947 732
rect 10519 698 10553 732
rect 265 242 1109 276
rect 1295 242 3063 276
rect 3329 242 7692 276
rect 7878 242 9491 276
rect 9757 242 10508 276
rect 10715 58 10749 3128
rect 24 24 10749 58
<< metal1 >>
rect 12 3162 10761 3174
rect 12 3004 24 3162
rect 58 3116 10715 3128
rect 58 3004 70 3116
rect 12 2952 15 3004
rect 67 2952 70 3004
rect 12 2836 24 2952
rect 58 2836 70 2952
rect 10703 3004 10715 3116
rect 10749 3004 10761 3162
rect 10703 2952 10706 3004
rect 10758 2952 10761 3004
rect 2470 2920 2522 2926
rect 2470 2862 2522 2868
rect 2788 2920 2840 2926
rect 2788 2862 2840 2868
rect 3588 2920 3640 2926
rect 3588 2862 3640 2868
rect 7443 2920 7495 2926
rect 7443 2862 7495 2868
rect 8201 2920 8253 2926
rect 8201 2862 8253 2868
rect 8488 2920 8540 2926
rect 8488 2862 8540 2868
rect 12 2784 15 2836
rect 67 2784 70 2836
rect 12 2668 24 2784
rect 58 2668 70 2784
rect 12 2616 15 2668
rect 67 2616 70 2668
rect 12 2500 24 2616
rect 58 2500 70 2616
rect 12 2448 15 2500
rect 67 2448 70 2500
rect 12 2248 24 2448
rect 58 2248 70 2448
rect 242 2416 294 2422
rect 699 2416 751 2422
rect 242 2358 294 2364
rect 12 2196 15 2248
rect 67 2196 70 2248
rect 12 1996 24 2196
rect 58 1996 70 2196
rect 12 1944 15 1996
rect 67 1944 70 1996
rect 12 1828 24 1944
rect 58 1828 70 1944
rect 12 1776 15 1828
rect 67 1776 70 1828
rect 12 1660 24 1776
rect 58 1660 70 1776
rect 12 1608 15 1660
rect 67 1608 70 1660
rect 12 1492 24 1608
rect 58 1492 70 1608
rect 12 1440 15 1492
rect 67 1440 70 1492
rect 12 1324 24 1440
rect 58 1324 70 1440
rect 12 1272 15 1324
rect 67 1272 70 1324
rect 12 1072 24 1272
rect 58 1072 70 1272
rect 12 1020 15 1072
rect 67 1020 70 1072
rect 12 24 24 1020
rect 58 70 70 1020
rect 245 732 291 2358
rect 412 2170 458 2416
rect 699 2358 751 2364
rect 1412 2416 1464 2422
rect 1412 2358 1464 2364
rect 409 2164 461 2170
rect 409 2106 461 2112
rect 245 698 251 732
rect 285 698 291 732
rect 245 686 291 698
rect 324 288 370 660
rect 412 460 458 2106
rect 527 2086 573 2332
rect 524 2080 576 2086
rect 524 2022 576 2028
rect 527 932 573 2022
rect 527 898 533 932
rect 567 898 573 932
rect 527 886 573 898
rect 606 288 652 860
rect 702 460 748 2358
rect 1080 2086 1126 2332
rect 1077 2080 1129 2086
rect 1077 2022 1129 2028
rect 913 1414 959 1576
rect 910 1408 962 1414
rect 910 1350 962 1356
rect 798 288 844 860
rect 913 732 959 1350
rect 913 698 919 732
rect 953 698 959 732
rect 913 686 959 698
rect 992 288 1038 660
rect 1080 460 1126 2022
rect 1311 1156 1363 1162
rect 1311 1098 1363 1104
rect 1314 288 1360 1098
rect 1415 941 1461 2358
rect 1590 2170 1636 2416
rect 1587 2164 1639 2170
rect 1587 2106 1639 2112
rect 1415 907 1421 941
rect 1455 907 1461 941
rect 1415 895 1461 907
rect 1494 288 1540 860
rect 1590 460 1636 2106
rect 2004 2086 2050 2332
rect 2001 2080 2053 2086
rect 2001 2022 2053 2028
rect 1837 1414 1883 1576
rect 1834 1408 1886 1414
rect 1834 1350 1886 1356
rect 1837 941 1883 1350
rect 1837 907 1843 941
rect 1877 907 1883 941
rect 1837 895 1883 907
rect 1686 288 1732 860
rect 1916 288 1962 860
rect 2004 460 2050 2022
rect 2152 1576 2204 1582
rect 2152 1518 2204 1524
rect 2155 941 2201 1518
rect 2322 1414 2368 1576
rect 2319 1408 2371 1414
rect 2319 1350 2371 1356
rect 2155 907 2161 941
rect 2195 907 2201 941
rect 2155 895 2201 907
rect 2234 288 2280 860
rect 2322 460 2368 1350
rect 2473 641 2519 2862
rect 2640 1414 2686 1576
rect 2637 1408 2689 1414
rect 2637 1350 2689 1356
rect 2473 607 2479 641
rect 2513 607 2519 641
rect 2473 595 2519 607
rect 2552 288 2598 560
rect 2640 460 2686 1350
rect 2791 641 2837 2862
rect 2958 1750 3004 1912
rect 3476 1750 3522 1912
rect 2955 1744 3007 1750
rect 2955 1686 3007 1692
rect 3473 1744 3525 1750
rect 3473 1686 3525 1692
rect 2791 607 2797 641
rect 2831 607 2837 641
rect 2791 595 2837 607
rect 2870 288 2916 560
rect 2958 460 3004 1686
rect 3306 1576 3358 1582
rect 3306 1518 3358 1524
rect 3309 932 3355 1518
rect 3388 1414 3434 1576
rect 3385 1408 3437 1414
rect 3385 1350 3437 1356
rect 3309 898 3315 932
rect 3349 898 3355 932
rect 3309 886 3355 898
rect 3388 460 3434 1350
rect 3476 460 3522 1686
rect 3591 932 3637 2862
rect 4952 2752 5004 2758
rect 4289 2590 4335 2752
rect 4952 2694 5004 2700
rect 6172 2752 6224 2758
rect 6172 2694 6224 2700
rect 4286 2584 4338 2590
rect 4286 2526 4338 2532
rect 3763 1240 3815 1246
rect 3763 1182 3815 1188
rect 3591 898 3597 932
rect 3631 898 3637 932
rect 3591 886 3637 898
rect 3670 288 3716 860
rect 3766 460 3812 1182
rect 3974 1072 4026 1078
rect 3974 1014 4026 1020
rect 3977 932 4023 1014
rect 3977 898 3983 932
rect 4017 898 4023 932
rect 3977 886 4023 898
rect 4289 932 4335 2526
rect 4486 1750 4532 1912
rect 4722 1750 4768 1912
rect 4483 1744 4535 1750
rect 4483 1686 4535 1692
rect 4719 1744 4771 1750
rect 4719 1686 4771 1692
rect 4365 1240 4417 1246
rect 4365 1182 4417 1188
rect 4289 898 4295 932
rect 4329 898 4335 932
rect 4289 886 4335 898
rect 3862 288 3908 860
rect 4056 288 4102 860
rect 4174 288 4220 860
rect 4368 460 4414 1182
rect 4486 460 4532 1686
rect 4601 1240 4653 1246
rect 4601 1182 4653 1188
rect 4604 460 4650 1182
rect 4722 460 4768 1686
rect 4837 1240 4889 1246
rect 4837 1182 4889 1188
rect 4840 460 4886 1182
rect 4955 932 5001 2694
rect 5149 1912 5201 1918
rect 5149 1854 5201 1860
rect 5385 1912 5437 1918
rect 5385 1854 5437 1860
rect 5739 1912 5791 1918
rect 5739 1854 5791 1860
rect 5975 1912 6027 1918
rect 5975 1854 6027 1860
rect 5031 1240 5083 1246
rect 5031 1182 5083 1188
rect 4955 898 4961 932
rect 4995 898 5001 932
rect 4955 886 5001 898
rect 5034 460 5080 1182
rect 5152 460 5198 1854
rect 5267 1240 5319 1246
rect 5267 1182 5319 1188
rect 5270 460 5316 1182
rect 5388 460 5434 1854
rect 5503 1240 5555 1246
rect 5503 1182 5555 1188
rect 5621 1240 5673 1246
rect 5621 1182 5673 1188
rect 5506 460 5552 1182
rect 5624 460 5670 1182
rect 5742 460 5788 1854
rect 5857 1240 5909 1246
rect 5857 1182 5909 1188
rect 5860 460 5906 1182
rect 5978 460 6024 1854
rect 6093 1240 6145 1246
rect 6093 1182 6145 1188
rect 6096 460 6142 1182
rect 6175 932 6221 2694
rect 6810 2590 6856 2752
rect 6807 2584 6859 2590
rect 6807 2526 6859 2532
rect 6377 1750 6423 1912
rect 6613 1750 6659 1912
rect 6374 1744 6426 1750
rect 6374 1686 6426 1692
rect 6610 1744 6662 1750
rect 6610 1686 6662 1692
rect 6256 1240 6308 1246
rect 6256 1182 6308 1188
rect 6175 898 6181 932
rect 6215 898 6221 932
rect 6175 886 6221 898
rect 6259 460 6305 1182
rect 6377 460 6423 1686
rect 6492 1240 6544 1246
rect 6492 1182 6544 1188
rect 6495 460 6541 1182
rect 6613 460 6659 1686
rect 6728 1240 6780 1246
rect 6728 1182 6780 1188
rect 6731 460 6777 1182
rect 6810 932 6856 2526
rect 7268 1240 7320 1246
rect 7268 1182 7320 1188
rect 7088 1072 7140 1078
rect 7088 1014 7140 1020
rect 6810 898 6816 932
rect 6850 898 6856 932
rect 6810 886 6856 898
rect 7091 932 7137 1014
rect 7091 898 7097 932
rect 7131 898 7137 932
rect 7091 886 7137 898
rect 6894 288 6940 860
rect 7012 288 7058 860
rect 7175 288 7221 860
rect 7271 460 7317 1182
rect 7446 932 7492 2862
rect 7527 1912 7579 1918
rect 7527 1854 7579 1860
rect 8034 1912 8086 1918
rect 8034 1854 8086 1860
rect 7446 898 7452 932
rect 7486 898 7492 932
rect 7446 886 7492 898
rect 7367 288 7413 860
rect 7530 460 7576 1854
rect 7615 1576 7667 1582
rect 7615 1518 7667 1524
rect 7618 460 7664 1518
rect 7697 1414 7743 1576
rect 7694 1408 7746 1414
rect 7694 1350 7746 1356
rect 7697 932 7743 1350
rect 7894 1156 7946 1162
rect 7894 1098 7946 1104
rect 7697 898 7703 932
rect 7737 898 7743 932
rect 7697 886 7743 898
rect 7897 288 7943 1098
rect 8037 460 8083 1854
rect 8204 641 8250 2862
rect 8321 1576 8373 1582
rect 8321 1518 8373 1524
rect 8204 607 8210 641
rect 8244 607 8250 641
rect 8204 595 8250 607
rect 8125 288 8171 560
rect 8324 460 8370 1518
rect 8491 641 8537 2862
rect 10703 2836 10715 2952
rect 10749 2836 10761 2952
rect 10703 2784 10706 2836
rect 10758 2784 10761 2836
rect 10703 2668 10715 2784
rect 10749 2668 10761 2784
rect 10703 2616 10706 2668
rect 10758 2616 10761 2668
rect 10703 2500 10715 2616
rect 10749 2500 10761 2616
rect 10703 2448 10706 2500
rect 10758 2448 10761 2500
rect 9278 2416 9330 2422
rect 10343 2416 10395 2422
rect 9278 2358 9330 2364
rect 8895 2332 8947 2338
rect 8895 2274 8947 2280
rect 8608 1576 8660 1582
rect 8608 1518 8660 1524
rect 8491 607 8497 641
rect 8531 607 8537 641
rect 8491 595 8537 607
rect 8412 288 8458 560
rect 8611 460 8657 1518
rect 8778 1414 8824 1576
rect 8775 1408 8827 1414
rect 8775 1350 8827 1356
rect 8778 941 8824 1350
rect 8778 907 8784 941
rect 8818 907 8824 941
rect 8778 895 8824 907
rect 8699 288 8745 860
rect 8898 460 8944 2274
rect 9062 1576 9114 1582
rect 9062 1518 9114 1524
rect 9065 941 9111 1518
rect 9065 907 9071 941
rect 9105 907 9111 941
rect 9065 895 9111 907
rect 8986 288 9032 860
rect 9185 288 9231 860
rect 9281 460 9327 2358
rect 9456 2170 9502 2416
rect 9737 2332 9789 2338
rect 9737 2274 9789 2280
rect 9453 2164 9505 2170
rect 9453 2106 9505 2112
rect 9456 941 9502 2106
rect 9456 907 9462 941
rect 9496 907 9502 941
rect 9456 895 9502 907
rect 9377 288 9423 860
rect 9740 460 9786 2274
rect 10087 2170 10133 2416
rect 10343 2358 10395 2364
rect 10259 2332 10311 2338
rect 10259 2274 10311 2280
rect 10084 2164 10136 2170
rect 10084 2106 10136 2112
rect 9904 1576 9956 1582
rect 9904 1518 9956 1524
rect 9907 732 9953 1518
rect 9907 698 9913 732
rect 9947 698 9953 732
rect 9907 686 9953 698
rect 9828 288 9874 660
rect 9991 288 10037 860
rect 10087 460 10133 2106
rect 10262 932 10308 2274
rect 10262 898 10268 932
rect 10302 898 10308 932
rect 10262 886 10308 898
rect 10183 288 10229 860
rect 10346 460 10392 2358
rect 10513 2170 10559 2416
rect 10703 2248 10715 2448
rect 10749 2248 10761 2448
rect 10703 2196 10706 2248
rect 10758 2196 10761 2248
rect 10510 2164 10562 2170
rect 10510 2106 10562 2112
rect 10513 732 10559 2106
rect 10513 698 10519 732
rect 10553 698 10559 732
rect 10513 686 10559 698
rect 10703 1996 10715 2196
rect 10749 1996 10761 2196
rect 10703 1944 10706 1996
rect 10758 1944 10761 1996
rect 10703 1828 10715 1944
rect 10749 1828 10761 1944
rect 10703 1776 10706 1828
rect 10758 1776 10761 1828
rect 10703 1660 10715 1776
rect 10749 1660 10761 1776
rect 10703 1608 10706 1660
rect 10758 1608 10761 1660
rect 10703 1492 10715 1608
rect 10749 1492 10761 1608
rect 10703 1440 10706 1492
rect 10758 1440 10761 1492
rect 10703 1324 10715 1440
rect 10749 1324 10761 1440
rect 10703 1272 10706 1324
rect 10758 1272 10761 1324
rect 10703 1072 10715 1272
rect 10749 1072 10761 1272
rect 10703 1020 10706 1072
rect 10758 1020 10761 1072
rect 10434 288 10480 660
rect 253 276 1121 288
rect 253 242 265 276
rect 1109 242 1121 276
rect 253 230 1121 242
rect 1283 276 3075 288
rect 1283 242 1295 276
rect 3063 242 3075 276
rect 1283 230 3075 242
rect 3317 276 7704 288
rect 3317 242 3329 276
rect 7692 242 7704 276
rect 3317 230 7704 242
rect 7866 276 9503 288
rect 7866 242 7878 276
rect 9491 242 9503 276
rect 7866 230 9503 242
rect 9745 276 10520 288
rect 9745 242 9757 276
rect 10508 242 10520 276
rect 9745 230 10520 242
rect 324 70 370 230
rect 606 70 652 230
rect 798 70 844 230
rect 992 70 1038 230
rect 3670 70 3716 230
rect 3862 70 3908 230
rect 4056 70 4102 230
rect 4174 70 4220 230
rect 6894 70 6940 230
rect 7012 70 7058 230
rect 7175 70 7221 230
rect 7367 70 7413 230
rect 9828 70 9874 230
rect 9991 70 10037 230
rect 10183 70 10229 230
rect 10434 70 10480 230
rect 10703 70 10715 1020
rect 58 58 10715 70
rect 10749 24 10761 1020
rect 12 12 10761 24
<< via1 >>
rect 15 2952 24 3004
rect 24 2952 58 3004
rect 58 2952 67 3004
rect 10706 2952 10715 3004
rect 10715 2952 10749 3004
rect 10749 2952 10758 3004
rect 2470 2868 2522 2920
rect 2788 2868 2840 2920
rect 3588 2868 3640 2920
rect 7443 2868 7495 2920
rect 8201 2868 8253 2920
rect 8488 2868 8540 2920
rect 15 2784 24 2836
rect 24 2784 58 2836
rect 58 2784 67 2836
rect 15 2616 24 2668
rect 24 2616 58 2668
rect 58 2616 67 2668
rect 15 2448 24 2500
rect 24 2448 58 2500
rect 58 2448 67 2500
rect 242 2364 294 2416
rect 15 2196 24 2248
rect 24 2196 58 2248
rect 58 2196 67 2248
rect 15 1944 24 1996
rect 24 1944 58 1996
rect 58 1944 67 1996
rect 15 1776 24 1828
rect 24 1776 58 1828
rect 58 1776 67 1828
rect 15 1608 24 1660
rect 24 1608 58 1660
rect 58 1608 67 1660
rect 15 1440 24 1492
rect 24 1440 58 1492
rect 58 1440 67 1492
rect 15 1272 24 1324
rect 24 1272 58 1324
rect 58 1272 67 1324
rect 15 1020 24 1072
rect 24 1020 58 1072
rect 58 1020 67 1072
rect 699 2364 751 2416
rect 1412 2364 1464 2416
rect 409 2112 461 2164
rect 524 2028 576 2080
rect 1077 2028 1129 2080
rect 910 1356 962 1408
rect 1311 1104 1363 1156
rect 1587 2112 1639 2164
rect 2001 2028 2053 2080
rect 1834 1356 1886 1408
rect 2152 1524 2204 1576
rect 2319 1356 2371 1408
rect 2637 1356 2689 1408
rect 2955 1692 3007 1744
rect 3473 1692 3525 1744
rect 3306 1524 3358 1576
rect 3385 1356 3437 1408
rect 4952 2700 5004 2752
rect 6172 2700 6224 2752
rect 4286 2532 4338 2584
rect 3763 1188 3815 1240
rect 3974 1020 4026 1072
rect 4483 1692 4535 1744
rect 4719 1692 4771 1744
rect 4365 1188 4417 1240
rect 4601 1188 4653 1240
rect 4837 1188 4889 1240
rect 5149 1860 5201 1912
rect 5385 1860 5437 1912
rect 5739 1860 5791 1912
rect 5975 1860 6027 1912
rect 5031 1188 5083 1240
rect 5267 1188 5319 1240
rect 5503 1188 5555 1240
rect 5621 1188 5673 1240
rect 5857 1188 5909 1240
rect 6093 1188 6145 1240
rect 6807 2532 6859 2584
rect 6374 1692 6426 1744
rect 6610 1692 6662 1744
rect 6256 1188 6308 1240
rect 6492 1188 6544 1240
rect 6728 1188 6780 1240
rect 7268 1188 7320 1240
rect 7088 1020 7140 1072
rect 7527 1860 7579 1912
rect 8034 1860 8086 1912
rect 7615 1524 7667 1576
rect 7694 1356 7746 1408
rect 7894 1104 7946 1156
rect 8321 1524 8373 1576
rect 10706 2784 10715 2836
rect 10715 2784 10749 2836
rect 10749 2784 10758 2836
rect 10706 2616 10715 2668
rect 10715 2616 10749 2668
rect 10749 2616 10758 2668
rect 10706 2448 10715 2500
rect 10715 2448 10749 2500
rect 10749 2448 10758 2500
rect 9278 2364 9330 2416
rect 8895 2280 8947 2332
rect 8608 1524 8660 1576
rect 8775 1356 8827 1408
rect 9062 1524 9114 1576
rect 9737 2280 9789 2332
rect 9453 2112 9505 2164
rect 10343 2364 10395 2416
rect 10259 2280 10311 2332
rect 10084 2112 10136 2164
rect 9904 1524 9956 1576
rect 10706 2196 10715 2248
rect 10715 2196 10749 2248
rect 10749 2196 10758 2248
rect 10510 2112 10562 2164
rect 10706 1944 10715 1996
rect 10715 1944 10749 1996
rect 10749 1944 10758 1996
rect 10706 1776 10715 1828
rect 10715 1776 10749 1828
rect 10749 1776 10758 1828
rect 10706 1608 10715 1660
rect 10715 1608 10749 1660
rect 10749 1608 10758 1660
rect 10706 1440 10715 1492
rect 10715 1440 10749 1492
rect 10749 1440 10758 1492
rect 10706 1272 10715 1324
rect 10715 1272 10749 1324
rect 10749 1272 10758 1324
rect 10706 1020 10715 1072
rect 10715 1020 10749 1072
rect 10749 1020 10758 1072
<< metal2 >>
rect 9 2992 15 3004
rect 1 2964 15 2992
rect 9 2952 15 2964
rect 67 2992 73 3004
rect 10700 2992 10706 3004
rect 67 2964 10706 2992
rect 67 2952 73 2964
rect 10700 2952 10706 2964
rect 10758 2992 10764 3004
rect 10758 2964 10772 2992
rect 10758 2952 10764 2964
rect 2464 2908 2470 2920
rect 142 2880 2470 2908
rect 2464 2868 2470 2880
rect 2522 2908 2528 2920
rect 2782 2908 2788 2920
rect 2522 2880 2788 2908
rect 2522 2868 2528 2880
rect 2782 2868 2788 2880
rect 2840 2908 2846 2920
rect 3582 2908 3588 2920
rect 2840 2880 3588 2908
rect 2840 2868 2846 2880
rect 3582 2868 3588 2880
rect 3640 2908 3646 2920
rect 7437 2908 7443 2920
rect 3640 2880 7443 2908
rect 3640 2868 3646 2880
rect 7437 2868 7443 2880
rect 7495 2908 7501 2920
rect 8195 2908 8201 2920
rect 7495 2880 8201 2908
rect 7495 2868 7501 2880
rect 8195 2868 8201 2880
rect 8253 2908 8259 2920
rect 8482 2908 8488 2920
rect 8253 2880 8488 2908
rect 8253 2868 8259 2880
rect 8482 2868 8488 2880
rect 8540 2908 8546 2920
rect 8540 2880 8554 2908
rect 8540 2868 8546 2880
rect 9 2824 15 2836
rect 1 2796 15 2824
rect 9 2784 15 2796
rect 67 2824 73 2836
rect 10700 2824 10706 2836
rect 67 2796 10706 2824
rect 67 2784 73 2796
rect 10700 2784 10706 2796
rect 10758 2824 10764 2836
rect 10758 2796 10772 2824
rect 10758 2784 10764 2796
rect 4946 2740 4952 2752
rect 142 2712 4952 2740
rect 4946 2700 4952 2712
rect 5004 2740 5010 2752
rect 6166 2740 6172 2752
rect 5004 2712 6172 2740
rect 5004 2700 5010 2712
rect 6166 2700 6172 2712
rect 6224 2740 6230 2752
rect 6224 2712 6238 2740
rect 6224 2700 6230 2712
rect 9 2656 15 2668
rect 1 2628 15 2656
rect 9 2616 15 2628
rect 67 2656 73 2668
rect 10700 2656 10706 2668
rect 67 2628 10706 2656
rect 67 2616 73 2628
rect 10700 2616 10706 2628
rect 10758 2656 10764 2668
rect 10758 2628 10772 2656
rect 10758 2616 10764 2628
rect 4280 2572 4286 2584
rect 142 2544 4286 2572
rect 4280 2532 4286 2544
rect 4338 2572 4344 2584
rect 6801 2572 6807 2584
rect 4338 2544 6807 2572
rect 4338 2532 4344 2544
rect 6801 2532 6807 2544
rect 6859 2572 6865 2584
rect 6859 2544 6873 2572
rect 6859 2532 6865 2544
rect 9 2488 15 2500
rect 1 2460 15 2488
rect 9 2448 15 2460
rect 67 2488 73 2500
rect 10700 2488 10706 2500
rect 67 2460 10706 2488
rect 67 2448 73 2460
rect 10700 2448 10706 2460
rect 10758 2488 10764 2500
rect 10758 2460 10772 2488
rect 10758 2448 10764 2460
rect 236 2404 242 2416
rect 228 2376 242 2404
rect 236 2364 242 2376
rect 294 2404 300 2416
rect 693 2404 699 2416
rect 294 2376 699 2404
rect 294 2364 300 2376
rect 693 2364 699 2376
rect 751 2404 757 2416
rect 1406 2404 1412 2416
rect 751 2376 1412 2404
rect 751 2364 757 2376
rect 1406 2364 1412 2376
rect 1464 2404 1470 2416
rect 9272 2404 9278 2416
rect 1464 2376 9278 2404
rect 1464 2364 1470 2376
rect 9272 2364 9278 2376
rect 9330 2404 9336 2416
rect 10337 2404 10343 2416
rect 9330 2376 10343 2404
rect 9330 2364 9336 2376
rect 10337 2364 10343 2376
rect 10395 2404 10401 2416
rect 10395 2376 10631 2404
rect 10395 2364 10401 2376
rect 8889 2320 8895 2332
rect 8881 2292 8895 2320
rect 8889 2280 8895 2292
rect 8947 2320 8953 2332
rect 9731 2320 9737 2332
rect 8947 2292 9737 2320
rect 8947 2280 8953 2292
rect 9731 2280 9737 2292
rect 9789 2320 9795 2332
rect 10253 2320 10259 2332
rect 9789 2292 10259 2320
rect 9789 2280 9795 2292
rect 10253 2280 10259 2292
rect 10311 2320 10317 2332
rect 10311 2292 10325 2320
rect 10311 2280 10317 2292
rect 9 2236 15 2248
rect 1 2208 15 2236
rect 9 2196 15 2208
rect 67 2236 73 2248
rect 10700 2236 10706 2248
rect 67 2208 10706 2236
rect 67 2196 73 2208
rect 10700 2196 10706 2208
rect 10758 2236 10764 2248
rect 10758 2208 10772 2236
rect 10758 2196 10764 2208
rect 403 2152 409 2164
rect 395 2124 409 2152
rect 403 2112 409 2124
rect 461 2152 467 2164
rect 1581 2152 1587 2164
rect 461 2124 1587 2152
rect 461 2112 467 2124
rect 1581 2112 1587 2124
rect 1639 2152 1645 2164
rect 9447 2152 9453 2164
rect 1639 2124 9453 2152
rect 1639 2112 1645 2124
rect 9447 2112 9453 2124
rect 9505 2152 9511 2164
rect 10078 2152 10084 2164
rect 9505 2124 10084 2152
rect 9505 2112 9511 2124
rect 10078 2112 10084 2124
rect 10136 2152 10142 2164
rect 10504 2152 10510 2164
rect 10136 2124 10510 2152
rect 10136 2112 10142 2124
rect 10504 2112 10510 2124
rect 10562 2152 10623 2164
rect 10562 2124 10631 2152
rect 10562 2112 10623 2124
rect 518 2068 524 2080
rect 510 2040 524 2068
rect 518 2028 524 2040
rect 576 2068 582 2080
rect 1071 2068 1077 2080
rect 576 2040 1077 2068
rect 576 2028 582 2040
rect 1071 2028 1077 2040
rect 1129 2068 1135 2080
rect 1995 2068 2001 2080
rect 1129 2040 2001 2068
rect 1129 2028 1135 2040
rect 1995 2028 2001 2040
rect 2053 2068 2059 2080
rect 2053 2040 2067 2068
rect 2053 2028 2059 2040
rect 9 1984 15 1996
rect 1 1956 15 1984
rect 9 1944 15 1956
rect 67 1984 73 1996
rect 10700 1984 10706 1996
rect 67 1956 10706 1984
rect 67 1944 73 1956
rect 10700 1944 10706 1956
rect 10758 1984 10764 1996
rect 10758 1956 10772 1984
rect 10758 1944 10764 1956
rect 5143 1900 5149 1912
rect 5135 1872 5149 1900
rect 5143 1860 5149 1872
rect 5201 1900 5207 1912
rect 5379 1900 5385 1912
rect 5201 1872 5385 1900
rect 5201 1860 5207 1872
rect 5379 1860 5385 1872
rect 5437 1900 5443 1912
rect 5733 1900 5739 1912
rect 5437 1872 5739 1900
rect 5437 1860 5443 1872
rect 5733 1860 5739 1872
rect 5791 1900 5797 1912
rect 5969 1900 5975 1912
rect 5791 1872 5975 1900
rect 5791 1860 5797 1872
rect 5969 1860 5975 1872
rect 6027 1900 6033 1912
rect 7521 1900 7527 1912
rect 6027 1872 7527 1900
rect 6027 1860 6033 1872
rect 7521 1860 7527 1872
rect 7579 1900 7585 1912
rect 8028 1900 8034 1912
rect 7579 1872 8034 1900
rect 7579 1860 7585 1872
rect 8028 1860 8034 1872
rect 8086 1900 8092 1912
rect 8086 1872 8100 1900
rect 8086 1860 8092 1872
rect 9 1816 15 1828
rect 1 1788 15 1816
rect 9 1776 15 1788
rect 67 1816 73 1828
rect 10700 1816 10706 1828
rect 67 1788 10706 1816
rect 67 1776 73 1788
rect 10700 1776 10706 1788
rect 10758 1816 10764 1828
rect 10758 1788 10772 1816
rect 10758 1776 10764 1788
rect 2949 1732 2955 1744
rect 2941 1704 2955 1732
rect 2949 1692 2955 1704
rect 3007 1732 3013 1744
rect 3467 1732 3473 1744
rect 3007 1704 3473 1732
rect 3007 1692 3013 1704
rect 3467 1692 3473 1704
rect 3525 1732 3531 1744
rect 4477 1732 4483 1744
rect 3525 1704 4483 1732
rect 3525 1692 3531 1704
rect 4477 1692 4483 1704
rect 4535 1732 4541 1744
rect 4713 1732 4719 1744
rect 4535 1704 4719 1732
rect 4535 1692 4541 1704
rect 4713 1692 4719 1704
rect 4771 1732 4777 1744
rect 6368 1732 6374 1744
rect 4771 1704 6374 1732
rect 4771 1692 4777 1704
rect 6368 1692 6374 1704
rect 6426 1732 6432 1744
rect 6604 1732 6610 1744
rect 6426 1704 6610 1732
rect 6426 1692 6432 1704
rect 6604 1692 6610 1704
rect 6662 1732 6668 1744
rect 6662 1704 6676 1732
rect 6662 1692 6668 1704
rect 9 1648 15 1660
rect 1 1620 15 1648
rect 9 1608 15 1620
rect 67 1648 73 1660
rect 10700 1648 10706 1660
rect 67 1620 10706 1648
rect 67 1608 73 1620
rect 10700 1608 10706 1620
rect 10758 1648 10764 1660
rect 10758 1620 10772 1648
rect 10758 1608 10764 1620
rect 2146 1564 2152 1576
rect 2138 1536 2152 1564
rect 2146 1524 2152 1536
rect 2204 1564 2210 1576
rect 3300 1564 3306 1576
rect 2204 1536 3306 1564
rect 2204 1524 2210 1536
rect 3300 1524 3306 1536
rect 3358 1564 3364 1576
rect 7609 1564 7615 1576
rect 3358 1536 7615 1564
rect 3358 1524 3364 1536
rect 7609 1524 7615 1536
rect 7667 1564 7673 1576
rect 8315 1564 8321 1576
rect 7667 1536 8321 1564
rect 7667 1524 7673 1536
rect 8315 1524 8321 1536
rect 8373 1564 8379 1576
rect 8602 1564 8608 1576
rect 8373 1536 8608 1564
rect 8373 1524 8379 1536
rect 8602 1524 8608 1536
rect 8660 1564 8666 1576
rect 9056 1564 9062 1576
rect 8660 1536 9062 1564
rect 8660 1524 8666 1536
rect 9056 1524 9062 1536
rect 9114 1564 9120 1576
rect 9898 1564 9904 1576
rect 9114 1536 9904 1564
rect 9114 1524 9120 1536
rect 9898 1524 9904 1536
rect 9956 1564 9962 1576
rect 9956 1536 9970 1564
rect 9956 1524 9962 1536
rect 9 1480 15 1492
rect 1 1452 15 1480
rect 9 1440 15 1452
rect 67 1480 73 1492
rect 10700 1480 10706 1492
rect 67 1452 10706 1480
rect 67 1440 73 1452
rect 10700 1440 10706 1452
rect 10758 1480 10764 1492
rect 10758 1452 10772 1480
rect 10758 1440 10764 1452
rect 904 1396 910 1408
rect 896 1368 910 1396
rect 904 1356 910 1368
rect 962 1396 968 1408
rect 1828 1396 1834 1408
rect 962 1368 1834 1396
rect 962 1356 968 1368
rect 1828 1356 1834 1368
rect 1886 1396 1892 1408
rect 2313 1396 2319 1408
rect 1886 1368 2319 1396
rect 1886 1356 1892 1368
rect 2313 1356 2319 1368
rect 2371 1396 2377 1408
rect 2631 1396 2637 1408
rect 2371 1368 2637 1396
rect 2371 1356 2377 1368
rect 2631 1356 2637 1368
rect 2689 1396 2695 1408
rect 3379 1396 3385 1408
rect 2689 1368 3385 1396
rect 2689 1356 2695 1368
rect 3379 1356 3385 1368
rect 3437 1396 3443 1408
rect 7688 1396 7694 1408
rect 3437 1368 7694 1396
rect 3437 1356 3443 1368
rect 7688 1356 7694 1368
rect 7746 1396 7752 1408
rect 8769 1396 8775 1408
rect 7746 1368 8775 1396
rect 7746 1356 7752 1368
rect 8769 1356 8775 1368
rect 8827 1396 8833 1408
rect 8827 1368 8841 1396
rect 8827 1356 8833 1368
rect 9 1312 15 1324
rect 1 1284 15 1312
rect 9 1272 15 1284
rect 67 1312 73 1324
rect 10700 1312 10706 1324
rect 67 1284 10706 1312
rect 67 1272 73 1284
rect 10700 1272 10706 1284
rect 10758 1312 10764 1324
rect 10758 1284 10772 1312
rect 10758 1272 10764 1284
rect 3757 1228 3763 1240
rect 3749 1200 3763 1228
rect 3757 1188 3763 1200
rect 3815 1228 3821 1240
rect 4359 1228 4365 1240
rect 3815 1200 4365 1228
rect 3815 1188 3821 1200
rect 4359 1188 4365 1200
rect 4417 1228 4423 1240
rect 4595 1228 4601 1240
rect 4417 1200 4601 1228
rect 4417 1188 4423 1200
rect 4595 1188 4601 1200
rect 4653 1228 4659 1240
rect 4831 1228 4837 1240
rect 4653 1200 4837 1228
rect 4653 1188 4659 1200
rect 4831 1188 4837 1200
rect 4889 1228 4895 1240
rect 5025 1228 5031 1240
rect 4889 1200 5031 1228
rect 4889 1188 4895 1200
rect 5025 1188 5031 1200
rect 5083 1228 5089 1240
rect 5261 1228 5267 1240
rect 5083 1200 5267 1228
rect 5083 1188 5089 1200
rect 5261 1188 5267 1200
rect 5319 1228 5325 1240
rect 5497 1228 5503 1240
rect 5319 1200 5503 1228
rect 5319 1188 5325 1200
rect 5497 1188 5503 1200
rect 5555 1228 5561 1240
rect 5615 1228 5621 1240
rect 5555 1200 5621 1228
rect 5555 1188 5561 1200
rect 5615 1188 5621 1200
rect 5673 1228 5679 1240
rect 5851 1228 5857 1240
rect 5673 1200 5857 1228
rect 5673 1188 5679 1200
rect 5851 1188 5857 1200
rect 5909 1228 5915 1240
rect 6087 1228 6093 1240
rect 5909 1200 6093 1228
rect 5909 1188 5915 1200
rect 6087 1188 6093 1200
rect 6145 1228 6151 1240
rect 6250 1228 6256 1240
rect 6145 1200 6256 1228
rect 6145 1188 6151 1200
rect 6250 1188 6256 1200
rect 6308 1228 6314 1240
rect 6486 1228 6492 1240
rect 6308 1200 6492 1228
rect 6308 1188 6314 1200
rect 6486 1188 6492 1200
rect 6544 1228 6550 1240
rect 6722 1228 6728 1240
rect 6544 1200 6728 1228
rect 6544 1188 6550 1200
rect 6722 1188 6728 1200
rect 6780 1228 6786 1240
rect 7262 1228 7268 1240
rect 6780 1200 7268 1228
rect 6780 1188 6786 1200
rect 7262 1188 7268 1200
rect 7320 1228 7326 1240
rect 7320 1200 7334 1228
rect 7320 1188 7326 1200
rect 1305 1144 1311 1156
rect 1297 1116 1311 1144
rect 1305 1104 1311 1116
rect 1363 1144 1369 1156
rect 7888 1144 7894 1156
rect 1363 1116 7894 1144
rect 1363 1104 1369 1116
rect 7888 1104 7894 1116
rect 7946 1144 7952 1156
rect 7946 1116 7960 1144
rect 7946 1104 7952 1116
rect 9 1060 15 1072
rect 1 1032 15 1060
rect 9 1020 15 1032
rect 67 1060 73 1072
rect 3968 1060 3974 1072
rect 67 1032 3974 1060
rect 67 1020 73 1032
rect 3968 1020 3974 1032
rect 4026 1060 4032 1072
rect 7082 1060 7088 1072
rect 4026 1032 7088 1060
rect 4026 1020 4032 1032
rect 7082 1020 7088 1032
rect 7140 1060 7146 1072
rect 10700 1060 10706 1072
rect 7140 1032 10706 1060
rect 7140 1020 7146 1032
rect 10700 1020 10706 1032
rect 10758 1060 10764 1072
rect 10758 1032 10772 1060
rect 10758 1020 10764 1032
use sky130_fd_pr__nfet_01v8_2YRLRU  M0A
timestamp 1797438267
transform 1 0 3789 0 1 660
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_2YRLRU  M0B
timestamp 1797438267
transform 1 0 7294 0 1 660
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_7ZWXTR  M1A
timestamp 1797438267
transform 1 0 4627 0 1 691
box -265 -257 265 257
use sky130_fd_pr__nfet_01v8_7ZWXTR  M1B
timestamp 1797438267
transform 1 0 6518 0 1 691
box -265 -257 265 257
use sky130_fd_pr__nfet_01v8_7ZWXTR  M2A
timestamp 1797438267
transform 1 0 5293 0 1 691
box -265 -257 265 257
use sky130_fd_pr__nfet_01v8_7ZWXTR  M2B
timestamp 1797438267
transform 1 0 5883 0 1 691
box -265 -257 265 257
use sky130_fd_pr__nfet_01v8_2YDWNU  M3
timestamp 1797438267
transform 1 0 3455 0 1 691
box -73 -257 73 257
use sky130_fd_pr__nfet_01v8_2YDWNU  M4
timestamp 1797438267
transform 1 0 7597 0 1 691
box -73 -257 73 257
use sky130_fd_pr__pfet_01v8_LEWVYW  M5
timestamp 1797438267
transform 1 0 2301 0 1 696
box -109 -298 109 264
use sky130_fd_pr__pfet_01v8_LEWVYW  M6
timestamp 1797438267
transform 1 0 8678 0 1 696
box -109 -298 109 264
use sky130_fd_pr__pfet_01v8_F858UW  M7
timestamp 1797438267
transform 1 0 2619 0 1 546
box -109 -148 109 114
use sky130_fd_pr__pfet_01v8_F858UW  M8
timestamp 1797438267
transform 1 0 8391 0 1 546
box -109 -148 109 114
use sky130_fd_pr__pfet_01v8_F858UW  M9
timestamp 1797438267
transform 1 0 2937 0 1 546
box -109 -148 109 114
use sky130_fd_pr__pfet_01v8_F858UW  M10
timestamp 1797438267
transform 1 0 8104 0 1 546
box -109 -148 109 114
use sky130_fd_pr__pfet_01v8_LEWVYW  M11
timestamp 1797438267
transform 1 0 1983 0 1 696
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_2NH9RW  M12
timestamp 1797438267
transform 1 0 1059 0 1 591
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_LEWVYW  M13
timestamp 1797438267
transform 1 0 8965 0 1 696
box -109 -298 109 264
use sky130_fd_pr__nfet_01v8_2NH9RW  M14
timestamp 1797438267
transform 1 0 9807 0 1 591
box -73 -157 73 157
use sky130_fd_pr__pfet_01v8_PEWVYN  M15
timestamp 1797438267
transform 1 0 1613 0 1 660
box -161 -300 161 300
use sky130_fd_pr__pfet_01v8_PEWVYN  M16
timestamp 1797438267
transform 1 0 9304 0 1 660
box -161 -300 161 300
use sky130_fd_pr__nfet_01v8_2NH9RW  M17
timestamp 1797438267
transform 1 0 391 0 1 591
box -73 -157 73 157
use sky130_fd_pr__nfet_01v8_2NH9RW  M18
timestamp 1797438267
transform 1 0 10413 0 1 591
box -73 -157 73 157
use sky130_fd_pr__nfet_01v8_2YRLRU  M19
timestamp 1797438267
transform 1 0 725 0 1 660
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_2YRLRU  M20
timestamp 1797438267
transform 1 0 10110 0 1 660
box -125 -288 125 288
use sky130_fd_pr__nfet_01v8_7ZS7GS  MD1
timestamp 1797438267
transform 1 0 4138 0 1 691
box -88 -257 88 257
use sky130_fd_pr__nfet_01v8_7ZS7GS  MD2
timestamp 1797438267
transform 1 0 6976 0 1 691
box -88 -257 88 257
<< labels >>
rlabel metal2 3769 1204 3789 1224 0 tail
rlabel metal2 2961 1708 2981 1728 0 dn
rlabel metal2 5155 1876 5175 1896 0 dp
rlabel metal2 916 1372 936 1392 0 xn
rlabel metal2 2158 1540 2178 1560 0 xp
rlabel metal2 530 2044 550 2064 0 sn
rlabel metal2 8901 2296 8921 2316 0 sp
rlabel metal2 1317 1120 1337 1140 0 VDD
rlabel metal2 152 2548 172 2568 0 inp
port 1 nsew
rlabel metal2 152 2716 172 2736 0 inn
port 2 nsew
rlabel metal2 152 2884 172 2904 0 clk
port 3 nsew
rlabel metal2 10601 2128 10621 2148 0 outp
port 4 nsew
rlabel metal2 10601 2380 10621 2400 0 outn
port 5 nsew
rlabel metal1 1362 249 1382 269 0 VDD
port 6 nsew
rlabel metal1 231 31 251 51 0 VSS
port 7 nsew
<< end >>

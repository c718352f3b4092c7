magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2062 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 109 47 139 177
rect 253 47 283 177
rect 501 47 531 177
rect 645 47 675 177
rect 893 47 923 177
rect 1037 47 1067 177
rect 1285 47 1315 177
rect 1429 47 1459 177
rect 1677 47 1707 177
rect 1821 47 1851 177
<< scpmoshvt >>
rect 109 297 139 497
rect 253 297 283 497
rect 501 297 531 497
rect 645 297 675 497
rect 893 297 923 497
rect 1037 297 1067 497
rect 1285 297 1315 497
rect 1429 297 1459 497
rect 1677 297 1707 497
rect 1821 297 1851 497
<< ndiff >>
rect 27 129 109 177
rect 139 129 253 177
rect 283 129 365 177
rect 419 129 501 177
rect 531 129 645 177
rect 675 129 757 177
rect 811 129 893 177
rect 923 129 1037 177
rect 1067 129 1149 177
rect 1203 129 1285 177
rect 1315 129 1429 177
rect 1459 129 1541 177
rect 1595 129 1677 177
rect 1707 129 1821 177
rect 1851 129 1933 177
rect 27 95 35 129
rect 69 95 109 129
rect 139 95 179 129
rect 213 95 253 129
rect 283 95 323 129
rect 357 95 365 129
rect 419 95 427 129
rect 461 95 501 129
rect 531 95 571 129
rect 605 95 645 129
rect 675 95 715 129
rect 749 95 757 129
rect 811 95 819 129
rect 853 95 893 129
rect 923 95 963 129
rect 997 95 1037 129
rect 1067 95 1107 129
rect 1141 95 1149 129
rect 1203 95 1211 129
rect 1245 95 1285 129
rect 1315 95 1355 129
rect 1389 95 1429 129
rect 1459 95 1499 129
rect 1533 95 1541 129
rect 1595 95 1603 129
rect 1637 95 1677 129
rect 1707 95 1747 129
rect 1781 95 1821 129
rect 1851 95 1891 129
rect 1925 95 1933 129
rect 27 47 109 95
rect 139 47 253 95
rect 283 47 365 95
rect 419 47 501 95
rect 531 47 645 95
rect 675 47 757 95
rect 811 47 893 95
rect 923 47 1037 95
rect 1067 47 1149 95
rect 1203 47 1285 95
rect 1315 47 1429 95
rect 1459 47 1541 95
rect 1595 47 1677 95
rect 1707 47 1821 95
rect 1851 47 1933 95
<< pdiff >>
rect 27 414 109 497
rect 139 414 253 497
rect 283 414 365 497
rect 419 414 501 497
rect 531 414 645 497
rect 675 414 757 497
rect 811 414 893 497
rect 923 414 1037 497
rect 1067 414 1149 497
rect 1203 414 1285 497
rect 1315 414 1429 497
rect 1459 414 1541 497
rect 1595 414 1677 497
rect 1707 414 1821 497
rect 1851 414 1933 497
rect 27 380 35 414
rect 69 380 109 414
rect 139 380 179 414
rect 213 380 253 414
rect 283 380 323 414
rect 357 380 365 414
rect 419 380 427 414
rect 461 380 501 414
rect 531 380 571 414
rect 605 380 645 414
rect 675 380 715 414
rect 749 380 757 414
rect 811 380 819 414
rect 853 380 893 414
rect 923 380 963 414
rect 997 380 1037 414
rect 1067 380 1107 414
rect 1141 380 1149 414
rect 1203 380 1211 414
rect 1245 380 1285 414
rect 1315 380 1355 414
rect 1389 380 1429 414
rect 1459 380 1499 414
rect 1533 380 1541 414
rect 1595 380 1603 414
rect 1637 380 1677 414
rect 1707 380 1747 414
rect 1781 380 1821 414
rect 1851 380 1891 414
rect 1925 380 1933 414
rect 27 297 109 380
rect 139 297 253 380
rect 283 297 365 380
rect 419 297 501 380
rect 531 297 645 380
rect 675 297 757 380
rect 811 297 893 380
rect 923 297 1037 380
rect 1067 297 1149 380
rect 1203 297 1285 380
rect 1315 297 1429 380
rect 1459 297 1541 380
rect 1595 297 1677 380
rect 1707 297 1821 380
rect 1851 297 1933 380
<< ndiffc >>
rect 35 95 69 129
rect 179 95 213 129
rect 323 95 357 129
rect 427 95 461 129
rect 571 95 605 129
rect 715 95 749 129
rect 819 95 853 129
rect 963 95 997 129
rect 1107 95 1141 129
rect 1211 95 1245 129
rect 1355 95 1389 129
rect 1499 95 1533 129
rect 1603 95 1637 129
rect 1747 95 1781 129
rect 1891 95 1925 129
<< pdiffc >>
rect 35 380 69 414
rect 179 380 213 414
rect 323 380 357 414
rect 427 380 461 414
rect 571 380 605 414
rect 715 380 749 414
rect 819 380 853 414
rect 963 380 997 414
rect 1107 380 1141 414
rect 1211 380 1245 414
rect 1355 380 1389 414
rect 1499 380 1533 414
rect 1603 380 1637 414
rect 1747 380 1781 414
rect 1891 380 1925 414
<< poly >>
rect 109 497 139 523
rect 253 497 283 523
rect 501 497 531 523
rect 645 497 675 523
rect 893 497 923 523
rect 1037 497 1067 523
rect 1285 497 1315 523
rect 1429 497 1459 523
rect 1677 497 1707 523
rect 1821 497 1851 523
rect 109 265 139 297
rect 253 265 283 297
rect 501 265 531 297
rect 645 265 675 297
rect 893 265 923 297
rect 1037 265 1067 297
rect 1285 265 1315 297
rect 1429 265 1459 297
rect 1677 265 1707 297
rect 1821 265 1851 297
rect 97 249 151 265
rect 241 249 295 265
rect 489 249 543 265
rect 633 249 687 265
rect 881 249 935 265
rect 1025 249 1079 265
rect 1273 249 1327 265
rect 1417 249 1471 265
rect 1665 249 1719 265
rect 1809 249 1863 265
rect 97 215 107 249
rect 141 215 151 249
rect 241 215 251 249
rect 285 215 295 249
rect 489 215 499 249
rect 533 215 543 249
rect 633 215 643 249
rect 677 215 687 249
rect 881 215 891 249
rect 925 215 935 249
rect 1025 215 1035 249
rect 1069 215 1079 249
rect 1273 215 1283 249
rect 1317 215 1327 249
rect 1417 215 1427 249
rect 1461 215 1471 249
rect 1665 215 1675 249
rect 1709 215 1719 249
rect 1809 215 1819 249
rect 1853 215 1863 249
rect 97 199 151 215
rect 241 199 295 215
rect 489 199 543 215
rect 633 199 687 215
rect 881 199 935 215
rect 1025 199 1079 215
rect 1273 199 1327 215
rect 1417 199 1471 215
rect 1665 199 1719 215
rect 1809 199 1863 215
rect 109 177 139 199
rect 253 177 283 199
rect 501 177 531 199
rect 645 177 675 199
rect 893 177 923 199
rect 1037 177 1067 199
rect 1285 177 1315 199
rect 1429 177 1459 199
rect 1677 177 1707 199
rect 1821 177 1851 199
rect 109 21 139 47
rect 253 21 283 47
rect 501 21 531 47
rect 645 21 675 47
rect 893 21 923 47
rect 1037 21 1067 47
rect 1285 21 1315 47
rect 1429 21 1459 47
rect 1677 21 1707 47
rect 1821 21 1851 47
<< polycont >>
rect 107 215 141 249
rect 251 215 285 249
rect 499 215 533 249
rect 643 215 677 249
rect 891 215 925 249
rect 1035 215 1069 249
rect 1283 215 1317 249
rect 1427 215 1461 249
rect 1675 215 1709 249
rect 1819 215 1853 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2024 561
rect 179 414 213 527
rect 1355 414 1389 527
rect 35 414 69 430
rect 323 414 357 430
rect 427 414 461 430
rect 571 414 605 430
rect 715 414 749 430
rect 819 414 853 430
rect 963 414 997 430
rect 1107 414 1141 430
rect 1211 414 1245 430
rect 1499 414 1533 430
rect 1603 414 1637 430
rect 1747 414 1781 430
rect 1891 414 1925 430
rect 179 364 213 380
rect 323 338 357 380
rect 427 338 461 380
rect 571 338 605 380
rect 715 264 749 380
rect 963 129 997 380
rect 1107 264 1141 380
rect 1355 364 1389 380
rect 1499 338 1533 380
rect 1603 264 1637 380
rect 1747 129 1781 380
rect 1891 338 1925 380
rect 35 129 69 378
rect 499 249 533 378
rect 643 249 677 378
rect 819 364 853 378
rect 1035 249 1069 378
rect 1211 129 1245 378
rect 1819 249 1853 378
rect 323 129 357 304
rect 571 129 605 304
rect 891 249 925 304
rect 1283 249 1317 304
rect 1499 129 1533 304
rect 107 249 141 265
rect 251 264 285 265
rect 1427 264 1461 265
rect 1675 249 1709 265
rect 427 129 461 230
rect 819 129 853 230
rect 1891 129 1925 230
rect 107 190 141 215
rect 251 199 285 215
rect 499 199 533 215
rect 643 190 677 215
rect 891 199 925 215
rect 1035 199 1069 215
rect 1283 190 1317 215
rect 1427 199 1461 215
rect 1675 190 1709 215
rect 1819 199 1853 215
rect 1107 129 1141 156
rect 179 129 213 145
rect 715 129 749 145
rect 1355 129 1389 145
rect 1603 129 1637 145
rect 35 79 69 95
rect 179 17 213 95
rect 427 79 461 95
rect 571 79 605 95
rect 819 79 853 95
rect 963 79 997 95
rect 1107 79 1141 95
rect 1211 79 1245 95
rect 1355 17 1389 95
rect 1747 79 1781 95
rect 1891 79 1925 95
rect 323 79 357 82
rect 715 79 749 82
rect 1499 79 1533 82
rect 1603 79 1637 82
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2024 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 35 378 69 412
rect 499 378 533 412
rect 643 378 677 412
rect 819 378 853 412
rect 1035 378 1069 412
rect 1211 378 1245 412
rect 1819 378 1853 412
rect 323 304 357 338
rect 427 304 461 338
rect 571 304 605 338
rect 891 304 925 338
rect 1283 304 1317 338
rect 1499 304 1533 338
rect 1891 304 1925 338
rect 251 230 285 264
rect 427 230 461 264
rect 715 230 749 264
rect 819 230 853 264
rect 1107 230 1141 264
rect 1427 230 1461 264
rect 1603 230 1637 264
rect 1891 230 1925 264
rect 107 156 141 190
rect 643 156 677 190
rect 1107 156 1141 190
rect 1283 156 1317 190
rect 1675 156 1709 190
rect 323 82 357 116
rect 715 82 749 116
rect 1499 82 1533 116
rect 1603 82 1637 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
<< metal1 >>
rect 0 561 2024 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2024 561
rect 0 496 2024 527
rect 23 412 545 418
rect 631 412 865 418
rect 1023 412 1865 418
rect 23 378 35 412
rect 69 378 499 412
rect 533 378 545 412
rect 631 378 643 412
rect 677 378 819 412
rect 853 378 865 412
rect 1023 378 1035 412
rect 1069 378 1211 412
rect 1245 378 1819 412
rect 1853 378 1865 412
rect 23 372 545 378
rect 631 372 865 378
rect 1023 372 1865 378
rect 311 338 473 344
rect 559 338 1329 344
rect 1487 338 1937 344
rect 311 304 323 338
rect 357 304 427 338
rect 461 304 473 338
rect 559 304 571 338
rect 605 304 891 338
rect 925 304 1283 338
rect 1317 304 1329 338
rect 1487 304 1499 338
rect 1533 304 1891 338
rect 1925 304 1937 338
rect 311 298 473 304
rect 559 298 1329 304
rect 1487 298 1937 304
rect 239 264 761 270
rect 807 264 1937 270
rect 239 230 251 264
rect 285 230 427 264
rect 461 230 715 264
rect 749 230 761 264
rect 807 230 819 264
rect 853 230 1107 264
rect 1141 230 1427 264
rect 1461 230 1603 264
rect 1637 230 1891 264
rect 1925 230 1937 264
rect 239 224 761 230
rect 807 224 1937 230
rect 95 190 1153 196
rect 1271 190 1721 196
rect 95 156 107 190
rect 141 156 643 190
rect 677 156 1107 190
rect 1141 156 1153 190
rect 1271 156 1283 190
rect 1317 156 1675 190
rect 1709 156 1721 190
rect 95 150 1153 156
rect 1271 150 1721 156
rect 311 116 761 122
rect 1487 116 1649 122
rect 311 82 323 116
rect 357 82 715 116
rect 749 82 761 116
rect 1487 82 1499 116
rect 1533 82 1603 116
rect 1637 82 1649 116
rect 311 76 761 82
rect 1487 76 1649 82
rect 0 17 2024 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< labels >>
flabel locali s 124 232 124 232 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 251 199 285 265 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 1427 199 1461 265 0 FreeSans 340 0 0 0 CIN
port 3 nsew signal input
flabel locali s 1764 254 1764 254 0 FreeSans 340 0 0 0 SUM
port 4 nsew signal output
flabel locali s 980 254 980 254 0 FreeSans 340 0 0 0 COUT
port 5 nsew signal output
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional
rlabel locali s 107 156 141 265 0 A
port 1 nsew signal input
rlabel locali s 1747 79 1781 430 0 SUM
port 4 nsew signal output
rlabel locali s 963 79 997 430 0 COUT
port 5 nsew signal output
rlabel metal1 s 0 -48 2024 48 0 VGND
port 6 nsew ground bidirectional
rlabel metal1 s 0 496 2024 592 0 VPWR
port 9 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2024 544
string GENERATOR magtrack.mag from the drawn cell; do not edit
string LEFsite unithd
string MASKHINTS_HVTP 0 250 2024 544
string MASKHINTS_NPC 0 195 2024 269
string MASKHINTS_NSDM 0 -38 2024 203
string MASKHINTS_PSDM 0 271 2024 582
string MASKHINTS_STDCELL 0 0 2024 544
<< end >>

* backend bench: clean and single-flip thermometer codes
* Written by python3 -m lyncor.analysis.backend_vectors, do not edit.

* Each 5 ns window holds one vector. Every clean code is followed by
* its flips of T1 to T15 in turn, so one bit changes into the T1 flip and two
* change between flips and into the next code. Code 14 with T15 flipped equals
* code 15, so the code 15 window has no input change. The first window
* settles from the operating point.

* supply
VDD vddd 0 {vdd}

* thermometer inputs
VT1 t1 0 PWL(0 0 5n 0 5.3n {vdd} 10n {vdd} 10.3n 0 80n 0
+ 80.3n {vdd} 85n {vdd} 85.3n 0 90n 0 90.3n {vdd} 165n {vdd}
+ 165.3n 0 170n 0 170.3n {vdd} 245n {vdd} 245.3n 0 250n 0
+ 250.3n {vdd} 325n {vdd} 325.3n 0 330n 0 330.3n {vdd} 405n {vdd}
+ 405.3n 0 410n 0 410.3n {vdd} 485n {vdd} 485.3n 0 490n 0
+ 490.3n {vdd} 565n {vdd} 565.3n 0 570n 0 570.3n {vdd} 645n {vdd}
+ 645.3n 0 650n 0 650.3n {vdd} 725n {vdd} 725.3n 0 730n 0
+ 730.3n {vdd} 805n {vdd} 805.3n 0 810n 0 810.3n {vdd} 885n {vdd}
+ 885.3n 0 890n 0 890.3n {vdd} 965n {vdd} 965.3n 0 970n 0
+ 970.3n {vdd} 1045n {vdd} 1045.3n 0 1050n 0 1050.3n {vdd} 1125n {vdd}
+ 1125.3n 0 1130n 0 1130.3n {vdd} 1205n {vdd} 1205.3n 0 1210n 0
+ 1210.3n {vdd})
VT2 t2 0 PWL(0 0 10n 0 10.3n {vdd} 15n {vdd} 15.3n 0 90n 0
+ 90.3n {vdd} 95n {vdd} 95.3n 0 160n 0 160.3n {vdd} 170n {vdd}
+ 170.3n 0 175n 0 175.3n {vdd} 250n {vdd} 250.3n 0 255n 0
+ 255.3n {vdd} 330n {vdd} 330.3n 0 335n 0 335.3n {vdd} 410n {vdd}
+ 410.3n 0 415n 0 415.3n {vdd} 490n {vdd} 490.3n 0 495n 0
+ 495.3n {vdd} 570n {vdd} 570.3n 0 575n 0 575.3n {vdd} 650n {vdd}
+ 650.3n 0 655n 0 655.3n {vdd} 730n {vdd} 730.3n 0 735n 0
+ 735.3n {vdd} 810n {vdd} 810.3n 0 815n 0 815.3n {vdd} 890n {vdd}
+ 890.3n 0 895n 0 895.3n {vdd} 970n {vdd} 970.3n 0 975n 0
+ 975.3n {vdd} 1050n {vdd} 1050.3n 0 1055n 0 1055.3n {vdd} 1130n {vdd}
+ 1130.3n 0 1135n 0 1135.3n {vdd} 1210n {vdd} 1210.3n 0 1215n 0
+ 1215.3n {vdd})
VT3 t3 0 PWL(0 0 15n 0 15.3n {vdd} 20n {vdd} 20.3n 0 95n 0
+ 95.3n {vdd} 100n {vdd} 100.3n 0 175n 0 175.3n {vdd} 180n {vdd}
+ 180.3n 0 240n 0 240.3n {vdd} 255n {vdd} 255.3n 0 260n 0
+ 260.3n {vdd} 335n {vdd} 335.3n 0 340n 0 340.3n {vdd} 415n {vdd}
+ 415.3n 0 420n 0 420.3n {vdd} 495n {vdd} 495.3n 0 500n 0
+ 500.3n {vdd} 575n {vdd} 575.3n 0 580n 0 580.3n {vdd} 655n {vdd}
+ 655.3n 0 660n 0 660.3n {vdd} 735n {vdd} 735.3n 0 740n 0
+ 740.3n {vdd} 815n {vdd} 815.3n 0 820n 0 820.3n {vdd} 895n {vdd}
+ 895.3n 0 900n 0 900.3n {vdd} 975n {vdd} 975.3n 0 980n 0
+ 980.3n {vdd} 1055n {vdd} 1055.3n 0 1060n 0 1060.3n {vdd} 1135n {vdd}
+ 1135.3n 0 1140n 0 1140.3n {vdd} 1215n {vdd} 1215.3n 0 1220n 0
+ 1220.3n {vdd})
VT4 t4 0 PWL(0 0 20n 0 20.3n {vdd} 25n {vdd} 25.3n 0 100n 0
+ 100.3n {vdd} 105n {vdd} 105.3n 0 180n 0 180.3n {vdd} 185n {vdd}
+ 185.3n 0 260n 0 260.3n {vdd} 265n {vdd} 265.3n 0 320n 0
+ 320.3n {vdd} 340n {vdd} 340.3n 0 345n 0 345.3n {vdd} 420n {vdd}
+ 420.3n 0 425n 0 425.3n {vdd} 500n {vdd} 500.3n 0 505n 0
+ 505.3n {vdd} 580n {vdd} 580.3n 0 585n 0 585.3n {vdd} 660n {vdd}
+ 660.3n 0 665n 0 665.3n {vdd} 740n {vdd} 740.3n 0 745n 0
+ 745.3n {vdd} 820n {vdd} 820.3n 0 825n 0 825.3n {vdd} 900n {vdd}
+ 900.3n 0 905n 0 905.3n {vdd} 980n {vdd} 980.3n 0 985n 0
+ 985.3n {vdd} 1060n {vdd} 1060.3n 0 1065n 0 1065.3n {vdd} 1140n {vdd}
+ 1140.3n 0 1145n 0 1145.3n {vdd} 1220n {vdd} 1220.3n 0 1225n 0
+ 1225.3n {vdd})
VT5 t5 0 PWL(0 0 25n 0 25.3n {vdd} 30n {vdd} 30.3n 0 105n 0
+ 105.3n {vdd} 110n {vdd} 110.3n 0 185n 0 185.3n {vdd} 190n {vdd}
+ 190.3n 0 265n 0 265.3n {vdd} 270n {vdd} 270.3n 0 345n 0
+ 345.3n {vdd} 350n {vdd} 350.3n 0 400n 0 400.3n {vdd} 425n {vdd}
+ 425.3n 0 430n 0 430.3n {vdd} 505n {vdd} 505.3n 0 510n 0
+ 510.3n {vdd} 585n {vdd} 585.3n 0 590n 0 590.3n {vdd} 665n {vdd}
+ 665.3n 0 670n 0 670.3n {vdd} 745n {vdd} 745.3n 0 750n 0
+ 750.3n {vdd} 825n {vdd} 825.3n 0 830n 0 830.3n {vdd} 905n {vdd}
+ 905.3n 0 910n 0 910.3n {vdd} 985n {vdd} 985.3n 0 990n 0
+ 990.3n {vdd} 1065n {vdd} 1065.3n 0 1070n 0 1070.3n {vdd} 1145n {vdd}
+ 1145.3n 0 1150n 0 1150.3n {vdd} 1225n {vdd} 1225.3n 0 1230n 0
+ 1230.3n {vdd})
VT6 t6 0 PWL(0 0 30n 0 30.3n {vdd} 35n {vdd} 35.3n 0 110n 0
+ 110.3n {vdd} 115n {vdd} 115.3n 0 190n 0 190.3n {vdd} 195n {vdd}
+ 195.3n 0 270n 0 270.3n {vdd} 275n {vdd} 275.3n 0 350n 0
+ 350.3n {vdd} 355n {vdd} 355.3n 0 430n 0 430.3n {vdd} 435n {vdd}
+ 435.3n 0 480n 0 480.3n {vdd} 510n {vdd} 510.3n 0 515n 0
+ 515.3n {vdd} 590n {vdd} 590.3n 0 595n 0 595.3n {vdd} 670n {vdd}
+ 670.3n 0 675n 0 675.3n {vdd} 750n {vdd} 750.3n 0 755n 0
+ 755.3n {vdd} 830n {vdd} 830.3n 0 835n 0 835.3n {vdd} 910n {vdd}
+ 910.3n 0 915n 0 915.3n {vdd} 990n {vdd} 990.3n 0 995n 0
+ 995.3n {vdd} 1070n {vdd} 1070.3n 0 1075n 0 1075.3n {vdd} 1150n {vdd}
+ 1150.3n 0 1155n 0 1155.3n {vdd} 1230n {vdd} 1230.3n 0 1235n 0
+ 1235.3n {vdd})
VT7 t7 0 PWL(0 0 35n 0 35.3n {vdd} 40n {vdd} 40.3n 0 115n 0
+ 115.3n {vdd} 120n {vdd} 120.3n 0 195n 0 195.3n {vdd} 200n {vdd}
+ 200.3n 0 275n 0 275.3n {vdd} 280n {vdd} 280.3n 0 355n 0
+ 355.3n {vdd} 360n {vdd} 360.3n 0 435n 0 435.3n {vdd} 440n {vdd}
+ 440.3n 0 515n 0 515.3n {vdd} 520n {vdd} 520.3n 0 560n 0
+ 560.3n {vdd} 595n {vdd} 595.3n 0 600n 0 600.3n {vdd} 675n {vdd}
+ 675.3n 0 680n 0 680.3n {vdd} 755n {vdd} 755.3n 0 760n 0
+ 760.3n {vdd} 835n {vdd} 835.3n 0 840n 0 840.3n {vdd} 915n {vdd}
+ 915.3n 0 920n 0 920.3n {vdd} 995n {vdd} 995.3n 0 1000n 0
+ 1000.3n {vdd} 1075n {vdd} 1075.3n 0 1080n 0 1080.3n {vdd} 1155n {vdd}
+ 1155.3n 0 1160n 0 1160.3n {vdd} 1235n {vdd} 1235.3n 0 1240n 0
+ 1240.3n {vdd})
VT8 t8 0 PWL(0 0 40n 0 40.3n {vdd} 45n {vdd} 45.3n 0 120n 0
+ 120.3n {vdd} 125n {vdd} 125.3n 0 200n 0 200.3n {vdd} 205n {vdd}
+ 205.3n 0 280n 0 280.3n {vdd} 285n {vdd} 285.3n 0 360n 0
+ 360.3n {vdd} 365n {vdd} 365.3n 0 440n 0 440.3n {vdd} 445n {vdd}
+ 445.3n 0 520n 0 520.3n {vdd} 525n {vdd} 525.3n 0 600n 0
+ 600.3n {vdd} 605n {vdd} 605.3n 0 640n 0 640.3n {vdd} 680n {vdd}
+ 680.3n 0 685n 0 685.3n {vdd} 760n {vdd} 760.3n 0 765n 0
+ 765.3n {vdd} 840n {vdd} 840.3n 0 845n 0 845.3n {vdd} 920n {vdd}
+ 920.3n 0 925n 0 925.3n {vdd} 1000n {vdd} 1000.3n 0 1005n 0
+ 1005.3n {vdd} 1080n {vdd} 1080.3n 0 1085n 0 1085.3n {vdd} 1160n {vdd}
+ 1160.3n 0 1165n 0 1165.3n {vdd} 1240n {vdd} 1240.3n 0 1245n 0
+ 1245.3n {vdd})
VT9 t9 0 PWL(0 0 45n 0 45.3n {vdd} 50n {vdd} 50.3n 0 125n 0
+ 125.3n {vdd} 130n {vdd} 130.3n 0 205n 0 205.3n {vdd} 210n {vdd}
+ 210.3n 0 285n 0 285.3n {vdd} 290n {vdd} 290.3n 0 365n 0
+ 365.3n {vdd} 370n {vdd} 370.3n 0 445n 0 445.3n {vdd} 450n {vdd}
+ 450.3n 0 525n 0 525.3n {vdd} 530n {vdd} 530.3n 0 605n 0
+ 605.3n {vdd} 610n {vdd} 610.3n 0 685n 0 685.3n {vdd} 690n {vdd}
+ 690.3n 0 720n 0 720.3n {vdd} 765n {vdd} 765.3n 0 770n 0
+ 770.3n {vdd} 845n {vdd} 845.3n 0 850n 0 850.3n {vdd} 925n {vdd}
+ 925.3n 0 930n 0 930.3n {vdd} 1005n {vdd} 1005.3n 0 1010n 0
+ 1010.3n {vdd} 1085n {vdd} 1085.3n 0 1090n 0 1090.3n {vdd} 1165n {vdd}
+ 1165.3n 0 1170n 0 1170.3n {vdd} 1245n {vdd} 1245.3n 0 1250n 0
+ 1250.3n {vdd})
VT10 t10 0 PWL(0 0 50n 0 50.3n {vdd} 55n {vdd} 55.3n 0 130n 0
+ 130.3n {vdd} 135n {vdd} 135.3n 0 210n 0 210.3n {vdd} 215n {vdd}
+ 215.3n 0 290n 0 290.3n {vdd} 295n {vdd} 295.3n 0 370n 0
+ 370.3n {vdd} 375n {vdd} 375.3n 0 450n 0 450.3n {vdd} 455n {vdd}
+ 455.3n 0 530n 0 530.3n {vdd} 535n {vdd} 535.3n 0 610n 0
+ 610.3n {vdd} 615n {vdd} 615.3n 0 690n 0 690.3n {vdd} 695n {vdd}
+ 695.3n 0 770n 0 770.3n {vdd} 775n {vdd} 775.3n 0 800n 0
+ 800.3n {vdd} 850n {vdd} 850.3n 0 855n 0 855.3n {vdd} 930n {vdd}
+ 930.3n 0 935n 0 935.3n {vdd} 1010n {vdd} 1010.3n 0 1015n 0
+ 1015.3n {vdd} 1090n {vdd} 1090.3n 0 1095n 0 1095.3n {vdd} 1170n {vdd}
+ 1170.3n 0 1175n 0 1175.3n {vdd} 1250n {vdd} 1250.3n 0 1255n 0
+ 1255.3n {vdd})
VT11 t11 0 PWL(0 0 55n 0 55.3n {vdd} 60n {vdd} 60.3n 0 135n 0
+ 135.3n {vdd} 140n {vdd} 140.3n 0 215n 0 215.3n {vdd} 220n {vdd}
+ 220.3n 0 295n 0 295.3n {vdd} 300n {vdd} 300.3n 0 375n 0
+ 375.3n {vdd} 380n {vdd} 380.3n 0 455n 0 455.3n {vdd} 460n {vdd}
+ 460.3n 0 535n 0 535.3n {vdd} 540n {vdd} 540.3n 0 615n 0
+ 615.3n {vdd} 620n {vdd} 620.3n 0 695n 0 695.3n {vdd} 700n {vdd}
+ 700.3n 0 775n 0 775.3n {vdd} 780n {vdd} 780.3n 0 855n 0
+ 855.3n {vdd} 860n {vdd} 860.3n 0 880n 0 880.3n {vdd} 935n {vdd}
+ 935.3n 0 940n 0 940.3n {vdd} 1015n {vdd} 1015.3n 0 1020n 0
+ 1020.3n {vdd} 1095n {vdd} 1095.3n 0 1100n 0 1100.3n {vdd} 1175n {vdd}
+ 1175.3n 0 1180n 0 1180.3n {vdd} 1255n {vdd} 1255.3n 0 1260n 0
+ 1260.3n {vdd})
VT12 t12 0 PWL(0 0 60n 0 60.3n {vdd} 65n {vdd} 65.3n 0 140n 0
+ 140.3n {vdd} 145n {vdd} 145.3n 0 220n 0 220.3n {vdd} 225n {vdd}
+ 225.3n 0 300n 0 300.3n {vdd} 305n {vdd} 305.3n 0 380n 0
+ 380.3n {vdd} 385n {vdd} 385.3n 0 460n 0 460.3n {vdd} 465n {vdd}
+ 465.3n 0 540n 0 540.3n {vdd} 545n {vdd} 545.3n 0 620n 0
+ 620.3n {vdd} 625n {vdd} 625.3n 0 700n 0 700.3n {vdd} 705n {vdd}
+ 705.3n 0 780n 0 780.3n {vdd} 785n {vdd} 785.3n 0 860n 0
+ 860.3n {vdd} 865n {vdd} 865.3n 0 940n 0 940.3n {vdd} 945n {vdd}
+ 945.3n 0 960n 0 960.3n {vdd} 1020n {vdd} 1020.3n 0 1025n 0
+ 1025.3n {vdd} 1100n {vdd} 1100.3n 0 1105n 0 1105.3n {vdd} 1180n {vdd}
+ 1180.3n 0 1185n 0 1185.3n {vdd} 1260n {vdd} 1260.3n 0 1265n 0
+ 1265.3n {vdd})
VT13 t13 0 PWL(0 0 65n 0 65.3n {vdd} 70n {vdd} 70.3n 0 145n 0
+ 145.3n {vdd} 150n {vdd} 150.3n 0 225n 0 225.3n {vdd} 230n {vdd}
+ 230.3n 0 305n 0 305.3n {vdd} 310n {vdd} 310.3n 0 385n 0
+ 385.3n {vdd} 390n {vdd} 390.3n 0 465n 0 465.3n {vdd} 470n {vdd}
+ 470.3n 0 545n 0 545.3n {vdd} 550n {vdd} 550.3n 0 625n 0
+ 625.3n {vdd} 630n {vdd} 630.3n 0 705n 0 705.3n {vdd} 710n {vdd}
+ 710.3n 0 785n 0 785.3n {vdd} 790n {vdd} 790.3n 0 865n 0
+ 865.3n {vdd} 870n {vdd} 870.3n 0 945n 0 945.3n {vdd} 950n {vdd}
+ 950.3n 0 1025n 0 1025.3n {vdd} 1030n {vdd} 1030.3n 0 1040n 0
+ 1040.3n {vdd} 1105n {vdd} 1105.3n 0 1110n 0 1110.3n {vdd} 1185n {vdd}
+ 1185.3n 0 1190n 0 1190.3n {vdd} 1265n {vdd} 1265.3n 0 1270n 0
+ 1270.3n {vdd})
VT14 t14 0 PWL(0 0 70n 0 70.3n {vdd} 75n {vdd} 75.3n 0 150n 0
+ 150.3n {vdd} 155n {vdd} 155.3n 0 230n 0 230.3n {vdd} 235n {vdd}
+ 235.3n 0 310n 0 310.3n {vdd} 315n {vdd} 315.3n 0 390n 0
+ 390.3n {vdd} 395n {vdd} 395.3n 0 470n 0 470.3n {vdd} 475n {vdd}
+ 475.3n 0 550n 0 550.3n {vdd} 555n {vdd} 555.3n 0 630n 0
+ 630.3n {vdd} 635n {vdd} 635.3n 0 710n 0 710.3n {vdd} 715n {vdd}
+ 715.3n 0 790n 0 790.3n {vdd} 795n {vdd} 795.3n 0 870n 0
+ 870.3n {vdd} 875n {vdd} 875.3n 0 950n 0 950.3n {vdd} 955n {vdd}
+ 955.3n 0 1030n 0 1030.3n {vdd} 1035n {vdd} 1035.3n 0 1110n 0
+ 1110.3n {vdd} 1115n {vdd} 1115.3n 0 1120n 0 1120.3n {vdd} 1190n {vdd}
+ 1190.3n 0 1195n 0 1195.3n {vdd} 1270n {vdd} 1270.3n 0 1275n 0
+ 1275.3n {vdd})
VT15 t15 0 PWL(0 0 75n 0 75.3n {vdd} 80n {vdd} 80.3n 0 155n 0
+ 155.3n {vdd} 160n {vdd} 160.3n 0 235n 0 235.3n {vdd} 240n {vdd}
+ 240.3n 0 315n 0 315.3n {vdd} 320n {vdd} 320.3n 0 395n 0
+ 395.3n {vdd} 400n {vdd} 400.3n 0 475n 0 475.3n {vdd} 480n {vdd}
+ 480.3n 0 555n 0 555.3n {vdd} 560n {vdd} 560.3n 0 635n 0
+ 635.3n {vdd} 640n {vdd} 640.3n 0 715n 0 715.3n {vdd} 720n {vdd}
+ 720.3n 0 795n 0 795.3n {vdd} 800n {vdd} 800.3n 0 875n 0
+ 875.3n {vdd} 880n {vdd} 880.3n 0 955n 0 955.3n {vdd} 960n {vdd}
+ 960.3n 0 1035n 0 1035.3n {vdd} 1040n {vdd} 1040.3n 0 1115n 0
+ 1115.3n {vdd} 1120n {vdd} 1120.3n 0 1195n 0 1195.3n {vdd} 1275n {vdd}
+ 1275.3n 0)

XDUT t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 vddd 0 backend

* output loads
CD0 d0 0 50f
CD1 d1 0 50f
CD2 d2 0 50f
CD3 d3 0 50f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5n 1280n
wrdata backend.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(d0) v(d1) v(d2) v(d3)
.endc
.end

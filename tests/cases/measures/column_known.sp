Column measures, every read right (written by column_decks.tcl)

vdd vdd 0 1.8
vrwl0 rwl0 0 pwl(0n 1.8 341n 1.8 341.2n 0 343n 0 343.2n 1.8 1001n 1.8 1001.2n 0 1003n 0 1003.2n 1.8)
vrwl1 rwl1 0 pwl(0n 1.8 361n 1.8 361.2n 0 363n 0 363.2n 1.8 1021n 1.8 1021.2n 0 1023n 0 1023.2n 1.8)
vrwl2 rwl2 0 pwl(0n 1.8 381n 1.8 381.2n 0 383n 0 383.2n 1.8 1041n 1.8 1041.2n 0 1043n 0 1043.2n 1.8)
vrwl3 rwl3 0 pwl(0n 1.8 401n 1.8 401.2n 0 403n 0 403.2n 1.8 1061n 1.8 1061.2n 0 1063n 0 1063.2n 1.8)
vrwl4 rwl4 0 pwl(0n 1.8 421n 1.8 421.2n 0 423n 0 423.2n 1.8 1081n 1.8 1081.2n 0 1083n 0 1083.2n 1.8)
vrwl5 rwl5 0 pwl(0n 1.8 441n 1.8 441.2n 0 443n 0 443.2n 1.8 1101n 1.8 1101.2n 0 1103n 0 1103.2n 1.8)
vrwl6 rwl6 0 pwl(0n 1.8 461n 1.8 461.2n 0 463n 0 463.2n 1.8 1121n 1.8 1121.2n 0 1123n 0 1123.2n 1.8)
vrwl7 rwl7 0 pwl(0n 1.8 481n 1.8 481.2n 0 483n 0 483.2n 1.8 1141n 1.8 1141.2n 0 1143n 0 1143.2n 1.8)
vrwl8 rwl8 0 pwl(0n 1.8 501n 1.8 501.2n 0 503n 0 503.2n 1.8 1161n 1.8 1161.2n 0 1163n 0 1163.2n 1.8)
vrwl9 rwl9 0 pwl(0n 1.8 521n 1.8 521.2n 0 523n 0 523.2n 1.8 1181n 1.8 1181.2n 0 1183n 0 1183.2n 1.8)
vrwl10 rwl10 0 pwl(0n 1.8 541n 1.8 541.2n 0 543n 0 543.2n 1.8 1201n 1.8 1201.2n 0 1203n 0 1203.2n 1.8)
vrwl11 rwl11 0 pwl(0n 1.8 561n 1.8 561.2n 0 563n 0 563.2n 1.8 1221n 1.8 1221.2n 0 1223n 0 1223.2n 1.8)
vrwl12 rwl12 0 pwl(0n 1.8 581n 1.8 581.2n 0 583n 0 583.2n 1.8 1241n 1.8 1241.2n 0 1243n 0 1243.2n 1.8)
vrwl13 rwl13 0 pwl(0n 1.8 601n 1.8 601.2n 0 603n 0 603.2n 1.8 1261n 1.8 1261.2n 0 1263n 0 1263.2n 1.8)
vrwl14 rwl14 0 pwl(0n 1.8 621n 1.8 621.2n 0 623n 0 623.2n 1.8 1281n 1.8 1281.2n 0 1283n 0 1283.2n 1.8)
vrwl15 rwl15 0 pwl(0n 1.8 641n 1.8 641.2n 0 643n 0 643.2n 1.8 1301n 1.8 1301.2n 0 1303n 0 1303.2n 1.8)
vsae sae 0 pulse(0 1.8 3n 0.2n 0.2n 6.8n 20n)
vq q 0 pwl(0n 0 343.2n 0 343.4n 1.8 349.3n 1.8 349.5n 0 363.2n 0 363.4n 0 369.3n 0 369.5n 1.8 383.2n 1.8 383.4n 1.8 389.3n 1.8 389.5n 0 403.2n 0 403.4n 0 409.3n 0 409.5n 1.8 423.2n 1.8 423.4n 1.8 429.3n 1.8 429.5n 0 443.2n 0 443.4n 0 449.3n 0 449.5n 1.8 463.2n 1.8 463.4n 1.8 469.3n 1.8 469.5n 0 483.2n 0 483.4n 0 489.3n 0 489.5n 1.8 503.2n 1.8 503.4n 1.8 509.3n 1.8 509.5n 0 523.2n 0 523.4n 0 529.3n 0 529.5n 1.8 543.2n 1.8 543.4n 1.8 549.3n 1.8 549.5n 0 563.2n 0 563.4n 0 569.3n 0 569.5n 1.8 583.2n 1.8 583.4n 1.8 589.3n 1.8 589.5n 0 603.2n 0 603.4n 0 609.3n 0 609.5n 1.8 623.2n 1.8 623.4n 1.8 629.3n 1.8 629.5n 0 643.2n 0 643.4n 0 649.3n 0 649.5n 1.8 1003.2n 1.8 1003.4n 0 1009.3n 0 1009.5n 1.8 1023.2n 1.8 1023.4n 1.8 1029.3n 1.8 1029.5n 0 1043.2n 0 1043.4n 0 1049.3n 0 1049.5n 1.8 1063.2n 1.8 1063.4n 1.8 1069.3n 1.8 1069.5n 0 1083.2n 0 1083.4n 0 1089.3n 0 1089.5n 1.8 1103.2n 1.8 1103.4n 1.8 1109.3n 1.8 1109.5n 0 1123.2n 0 1123.4n 0 1129.3n 0 1129.5n 1.8 1143.2n 1.8 1143.4n 1.8 1149.3n 1.8 1149.5n 0 1163.2n 0 1163.4n 0 1169.3n 0 1169.5n 1.8 1183.2n 1.8 1183.4n 1.8 1189.3n 1.8 1189.5n 0 1203.2n 0 1203.4n 0 1209.3n 0 1209.5n 1.8 1223.2n 1.8 1223.4n 1.8 1229.3n 1.8 1229.5n 0 1243.2n 0 1243.4n 0 1249.3n 0 1249.5n 1.8 1263.2n 1.8 1263.4n 1.8 1269.3n 1.8 1269.5n 0 1283.2n 0 1283.4n 0 1289.3n 0 1289.5n 1.8 1303.2n 1.8 1303.4n 1.8 1309.3n 1.8 1309.5n 0 1320n 0)

.tran 20p 1320n
.control
run
.endc
.include ../../../benches/measures/column.inc

.end

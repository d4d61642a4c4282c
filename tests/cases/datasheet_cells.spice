* The cells of bench slice
* ravdrive_driver, extracted by the project
* ravdrive_driver
.subckt ravdrive_driver vdd vss
.ends
* ravdrive_bias
.subckt ravdrive_bias vdd vss
.ends

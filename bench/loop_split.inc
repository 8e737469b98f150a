* Invarail opened at E

* Same wiring as the top cell, with E split into the amplifier's output
* (EA_OUT) and the buffer's input (EB_IN) for a probe between them.
.subckt invarail_split VIN VOUT SENSE GND VREF TEST_EN LOAD_EN WIN_OK EA_OUT EB_IN

* Bias and loop
Xbias VIN GND PB NB bias
Xamp VIN GND VREF FB EA_OUT VOUT PB NB BOOST error_amp
Xbuffer VIN GND EB_IN G PB NB BOOST buffer
Xpass VIN G VOUT pass_device
Xovershoot GND G VOUT NB overshoot
Xdivider SENSE FB GND divider

* Production test
Xwindow VOUT GND TEST_EN LOAD_EN WIN_OK NB window_comparator
Xload VOUT GND TEST_EN LOAD_EN test_load

.ends

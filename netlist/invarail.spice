* Invarail top level

.subckt invarail VIN VOUT SENSE GND VREF TEST_EN LOAD_EN WIN_OK

* Bias and loop
Xbias VIN GND PB NB bias
Xamp VIN GND VREF FB E VOUT PB NB BOOST error_amp
Xbuffer VIN GND E G PB NB BOOST buffer
Xpass VIN G VOUT pass_device
Xovershoot GND G VOUT NB overshoot
Xdivider SENSE FB GND divider

* Production test
Xwindow VOUT GND TEST_EN LOAD_EN WIN_OK NB window_comparator
Xload VOUT GND TEST_EN LOAD_EN test_load

.ends

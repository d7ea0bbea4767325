# Lane codes until the training logic sets them

# driver: post-tap thermometer code 0 to 12
post_tap=4

# threshold DAC codes, th = code x vdd/700
threshold0=86
threshold1=163
threshold2=240

# slicer offset trims, 32 is the centre
slicer_trim=(32 32 32 32 32 32)

# receive phase trim code 0 to 31
rx_phase=23

# Headroom and drawn dummies

The headroom command finds mirror and cascode devices by their gate lines. It first skipped only
devices whose drain and source are one net. On the extracted core it then chose 199 devices
instead of 75, and read margins of about −600 mV at ss_cold on DAC switches and comparator devices
(`signoff sim signoff/ragtempsense.toml headroom --corner ss_cold --samples 3`).

The drawn dummy fingers have gate, drain and source on their own rail. Such a device looks like a
diode, so the finder took VDD and VSS for gate lines and picked every switch held on by a rail. The
finder now leaves out every device whose drain and source are one net before it looks for gate
lines. `tests/test_headroom.py` holds rail-tied dummies and a switch on VDD, and fails on the
earlier code. The same run then reads 111.9 to 116.6 mV over three samples.

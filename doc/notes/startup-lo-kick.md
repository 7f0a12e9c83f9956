# startup bench read LO kicks as unsettled common mode

At slow both OTAs reached vcm about 0.7 us after the supply ramp, but the startup bench reported 39.75 us (its whole record) because the IF outputs' common mode kicks by about 26 mV for a few nanoseconds at every LO edge, when the mixer's break-before-make gap leaves ota_if briefly unloaded. A 10 mV band on the raw trace can never hold.

The post script now averages each common mode over one LO period before the settling test, and still counts a common mode that ends more than 20 mV from vcm as never settled. The startup row then read 0.82 us at slow in `signoff run signoff/noaquad.toml`.

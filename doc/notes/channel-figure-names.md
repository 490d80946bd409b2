# Channel bench figure names

The first channel bench printed `channel.loss_db = 14.3044` and its post script
`channel.pulse_error_pct = 0.374`. The sign-off tool found neither row, because it adds the
bench's name itself and looks for `loss_db = number` and `pulse_error_pct = number`. Both now
print the bare name (channel bench at tt).

# Run folder without the never-powered-down reference record
bench = "wake"
deck = ".tran 50p 50n\n.tran 10p 450n"
corrupt = "remove"
corrupt_file = "wake_ref.raw"

reference_stop_ns = 50

[signal]
stop_ns = 450
release_ns = 30

[expect]
fails = "cannot read raw file"

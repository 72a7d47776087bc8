# Run folder without the never-powered-down reference record
bench = "wake"
deck = ".tran 50p 150n\n.tran 10p 1.5u"
corrupt = "remove"
corrupt_file = "wake_ref.raw"

reference_stop_ns = 150

[signal]
stop_ns = 1500
release_ns = 201

[expect]
fails = "cannot read raw file"

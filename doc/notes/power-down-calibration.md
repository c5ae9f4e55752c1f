# Calibration lost to power-down

## What was found
The first sequencer with pd asked for a calibration again only when pd cut a forced frame in
progress or one about to start. A forced frame that had ended but was not yet presented when the
synchronised pd rose was neither: its record was lost, because valid is held low in power-down,
the measurement never started, and no request was left to start another. cal_done would have
stayed low until the next cal_start. This was seen in the sequence before the bench ran with pd.

## Fix
A frame whose presentation power-down suppresses counts as cut as well, so the request is raised
again and the calibration starts over from A+ once pd falls. The logic bench drops every frame that
has pd at any edge from its start to its presentation, and expects a fresh A+ afterwards. Its pd
pulse in the calibration frames starts inside the second forced frame of the request.

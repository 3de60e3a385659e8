# Design failures met

Each entry: symptom, cause, fix. Newest last. "Run" names the bench and corner that showed it.


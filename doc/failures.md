# Design failures

Each failure met while building the converter, with its cause and its fix. A limit
that is still missed after three recorded attempts is marked as such, and its row
stays in signoff/pending with its best figure.

| Block | What failed | Cause | Fix |
|---|---|---|---|

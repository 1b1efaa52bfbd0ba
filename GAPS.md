# GAPS: figures not yet met

The one list of what is not yet met. CI prints it; nothing else may be skipped, and no release is cut while
it holds a row.

| gate | figure | limit | measured | why / plan |
|---|---|---|---|---|

# Test amplifier

## 2 Results

<!-- begin results table -->

No results yet.

<!-- end results table -->

## 3 Use

Text after the results.

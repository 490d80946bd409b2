# CTLE bench figures not read

## What failed

The first ctle bench run at tt gave no figures, and both CTLE rows were reported as not measured,
although the post script had printed every value.

## Cause

The post script printed its figures with the bench name in front (ctle.boost_span_db = ...). signoff
reads lines of the form name = number and adds the bench name itself.

## Fix

The post script prints bare names (boost_span_db = ...). The next ctle run at tt reported both rows.

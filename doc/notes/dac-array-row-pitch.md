# Unit centroids off the array centre

## Symptom
The first build of the mid-supply DAC printed the centroid of every set of units 0.047 um below the centre of the array, although the unit pattern is point-symmetric about its centre. That is one bus track (0.8 um) spread over the 17 rows.

## Cause
A group stacked each row on exactly the buses that the row needs. The bottom dummy row carries one gate bus above it (vss), where the unit rows carry two (iref, and vss for the dummies at their ends), and the unit rows need four to seven drain and source buses below them. The rows therefore did not lie at one pitch, and a unit and its mirror in the pattern did not lie at the same distance from the centre.

## Fix
A group drawn as an array now gives every gap between two rows as many bus tracks as the fullest row needs, above and below, so the rows lie at one pitch (8.82 um in the mid-supply DAC). Every centroid then prints 0.000 um in both directions, in both DACs.

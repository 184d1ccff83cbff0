# Hosvane design notes

Each design failure met while building the rectifier is kept here with its cause and its fix, and each recorded attempt at a missed limit is kept under the row that it tried to meet. Figures name the run that made them and come from the schematic unless a note says otherwise.

## 1. Failures and fixes

## 2. Attempts at missed limits

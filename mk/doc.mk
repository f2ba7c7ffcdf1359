# Documents generated from the project's own tables.
.PHONY: review
review:
	$(PYTHON) doc/review_rst.py
